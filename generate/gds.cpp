#include <boost/polygon/polygon.hpp>

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <stdexcept>

#include "layout.hpp"

namespace bp = boost::polygon;
namespace ortap {
namespace {

// GDSII record types and data types (GDSII stream format, release 6).
enum : uint8_t { HEADER = 0x00, BGNLIB = 0x01, LIBNAME = 0x02, UNITS = 0x03, ENDLIB = 0x04, BGNSTR = 0x05,
                 STRNAME = 0x06, ENDSTR = 0x07, BOUNDARY = 0x08, TEXT = 0x0C, LAYER = 0x0D, DATATYPE = 0x0E,
                 XY = 0x10, ENDEL = 0x11, TEXTTYPE = 0x16, STRING = 0x19 };
enum : uint8_t { NODATA = 0, INT2 = 2, INT4 = 3, REAL8 = 5, ASCII = 6 };

struct Writer {
  std::vector<uint8_t> buf;
  void rec(uint8_t type, uint8_t dt, const std::vector<uint8_t>& data) {
    size_t n = 4 + data.size();
    buf.push_back(uint8_t(n >> 8));
    buf.push_back(uint8_t(n));
    buf.push_back(type);
    buf.push_back(dt);
    buf.insert(buf.end(), data.begin(), data.end());
  }
  void i2(uint8_t type, std::vector<int16_t> v) {
    std::vector<uint8_t> d;
    for (auto x : v) { d.push_back(uint8_t(uint16_t(x) >> 8)); d.push_back(uint8_t(x)); }
    rec(type, INT2, d);
  }
  void i4(uint8_t type, const std::vector<int32_t>& v) {
    std::vector<uint8_t> d;
    for (auto x : v)
      for (int s = 24; s >= 0; s -= 8) d.push_back(uint8_t(uint32_t(x) >> s));
    rec(type, INT4, d);
  }
  void str(uint8_t type, std::string s) {
    if (s.size() % 2) s.push_back('\0');
    rec(type, ASCII, std::vector<uint8_t>(s.begin(), s.end()));
  }
  // GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
  static std::vector<uint8_t> real8(double v) {
    std::vector<uint8_t> d(8, 0);
    if (v == 0) return d;
    uint8_t sign = v < 0 ? 0x80 : 0;
    v = std::fabs(v);
    int e = 64;
    while (v >= 1) { v /= 16; ++e; }
    while (v * 16 < 1) { v *= 16; --e; }
    uint64_t m = uint64_t(std::llround(std::ldexp(v, 56)));
    d[0] = sign | uint8_t(e);
    for (int i = 1; i < 8; ++i) d[i] = uint8_t(m >> (8 * (7 - i)));
    return d;
  }
  void units(double user, double meters) {
    auto a = real8(user), b = real8(meters);
    a.insert(a.end(), b.begin(), b.end());
    rec(UNITS, REAL8, a);
  }
  void nodata(uint8_t type) { rec(type, NODATA, {}); }
};

}  // namespace

void write_gds(const std::string& path, const std::string& libname, const std::vector<CellLayout>& cells,
               const std::map<std::string, LayerNum>& layers, long grid_nm) {
  Writer w;
  const std::vector<int16_t> stamp = {2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0};  // fixed: reproducible files
  w.i2(HEADER, {600});
  w.i2(BGNLIB, stamp);
  w.str(LIBNAME, libname);
  w.units(1e-3, 1e-9);  // 1 nm database unit
  auto lay = [&](const std::string& name) {
    auto f = layers.find(name);
    if (f == layers.end()) throw std::runtime_error("layer " + name + " not in the kit's layer table");
    return f->second;
  };
  for (const auto& c : cells) {
    w.i2(BGNSTR, stamp);
    w.str(STRNAME, c.name);
    for (const auto& [lname, rects] : c.shapes) {
      const LayerNum ln = lay(lname);
      bp::polygon_set_data<long> ps;
      for (const auto& r : rects) {
        if (r.x1 <= r.x0 || r.y1 <= r.y0) throw std::logic_error(c.name + ": empty " + lname + " rectangle");
        ps.insert(bp::rectangle_data<long>(r.x0, r.y0, r.x1, r.y1));
      }
      std::vector<bp::polygon_data<long>> polys;
      ps.get(polys);
      for (const auto& p : polys) {
        std::vector<int32_t> xy;
        for (auto it = p.begin(); it != p.end(); ++it) {
          xy.push_back(int32_t(bp::x(*it) * grid_nm));
          xy.push_back(int32_t(bp::y(*it) * grid_nm));
        }
        xy.push_back(xy[0]);
        xy.push_back(xy[1]);
        w.nodata(BOUNDARY);
        w.i2(LAYER, {int16_t(ln.layer)});
        w.i2(DATATYPE, {int16_t(ln.datatype)});
        w.i4(XY, xy);
        w.nodata(ENDEL);
      }
    }
    for (const auto& l : c.labels) {
      const LayerNum ln = lay(l.layer);
      w.nodata(TEXT);
      w.i2(LAYER, {int16_t(ln.layer)});
      w.i2(TEXTTYPE, {int16_t(ln.datatype)});
      w.i4(XY, {int32_t(l.x * grid_nm), int32_t(l.y * grid_nm)});
      w.str(STRING, l.text);
      w.nodata(ENDEL);
    }
    w.nodata(ENDSTR);
  }
  w.nodata(ENDLIB);

  const std::string tmp = path + ".tmp";
  {
    std::ofstream out(tmp, std::ios::binary);
    out.write(reinterpret_cast<const char*>(w.buf.data()), std::streamsize(w.buf.size()));
    if (!out) throw std::runtime_error("cannot write " + tmp);
  }
  std::filesystem::rename(tmp, path);
}

}  // namespace ortap
