#include "deck.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace ortap {
namespace {

std::vector<std::string> read_lines(const fs::path& p) {
  std::ifstream in(p);
  if (!in) throw DeckError("cannot read " + p.string());
  std::vector<std::string> lines;
  for (std::string l; std::getline(in, l);) lines.push_back(l);
  return lines;
}

// json key "NW_c1" -> manual name "NW.c1" (first underscore only: "NW_f1_digibnd" -> "NW.f1_digibnd")
std::string json_key_to_rule(const std::string& k) {
  auto u = k.find('_');
  if (u == std::string::npos) return k;
  return k.substr(0, u) + "." + k.substr(u + 1);
}

}  // namespace

Deck Deck::load(const std::string& drc_dir) {
  Deck d;
  d.dir_ = drc_dir;
  const fs::path dir(drc_dir);
  const fs::path decks = dir / "rule_decks";
  const fs::path json = decks / "sg13g2_tech_default.json";
  const fs::path maximal = decks / "sg13g2_maximal.drc";
  for (const auto& p : {json, maximal})
    if (!fs::is_regular_file(p)) throw DeckError("deck file missing: " + p.string());

  // 1. The json: one "key": value per line, so line numbers can be kept.
  const std::regex kv(R"re(^\s*"([A-Za-z0-9_]+)"\s*:\s*("[^"]*"|[-+0-9.eE]+)\s*,?\s*$)re");
  auto jl = read_lines(json);
  double grid_um = 0;
  for (size_t i = 0; i < jl.size(); ++i) {
    std::smatch m;
    if (!std::regex_match(jl[i], m, kv)) continue;
    const std::string key = m[1], val = m[2];
    if (val.front() == '"') continue;  // "No value" entries carry no number
    double v;
    try {
      v = std::stod(val);
    } catch (...) {
      throw DeckError(json.string() + ":" + std::to_string(i + 1) + ": unparsable value for " + key);
    }
    if (key == "grid") {
      grid_um = v;
      continue;
    }
    Rule& r = d.rules_[json_key_to_rule(key)];
    r.name = json_key_to_rule(key);
    r.um = v;
    r.sources.push_back({fs::relative(json, dir).string(), int(i + 1), "json"});
  }
  if (grid_um <= 0) throw DeckError(json.string() + ": no \"grid\" entry");
  d.grid_nm_ = std::lround(grid_um * 1000.0);

  // 2. Which per-section deck reads each json key (for the report: where it is checked).
  const std::regex use(R"re(drc_rules\['([A-Za-z0-9_]+)'\])re");
  for (const auto& e : fs::recursive_directory_iterator(decks)) {
    if (e.path().extension() != ".drc" || e.path() == maximal) continue;
    auto lines = read_lines(e.path());
    for (size_t i = 0; i < lines.size(); ++i)
      for (std::sregex_iterator it(lines[i].begin(), lines[i].end(), use), end; it != end; ++it) {
        auto name = json_key_to_rule((*it)[1]);
        auto f = d.rules_.find(name);
        if (f != d.rules_.end())
          f->second.sources.push_back({fs::relative(e.path(), dir).string(), int(i + 1), "deck"});
      }
  }

  // 3. The maximal deck hard-codes its values: take each from its output() line and check it
  //    against the literal used in the rule body, so a message that lies is caught.
  const std::regex out(R"re(output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)\)?"\))re");
  const std::regex lit(R"re(([0-9]+\.[0-9]+|[0-9]+)\.um2?\b)re");  // a literal the body checks
  const std::regex num(R"re([0-9]+\.[0-9]+)re");
  auto ml = read_lines(maximal);
  size_t body_start = 0;
  for (size_t i = 0; i < ml.size(); ++i) {
    if (ml[i].find("-> ") != std::string::npos) body_start = i;
    std::smatch m;
    if (!std::regex_search(ml[i], m, out)) continue;
    const std::string name = m[1];
    const double v = std::stod(m[2]);
    bool has_lit = false, agrees = false;
    for (size_t j = body_start; j <= i; ++j)
      for (std::sregex_iterator it(ml[j].begin(), ml[j].end(), lit), end; it != end; ++it) {
        has_lit = true;
        if (std::fabs(std::stod((*it)[1]) - v) < 1e-9) agrees = true;
      }
    for (size_t j = body_start; has_lit && !agrees && j <= i; ++j)  // e.g. (0.29*0.5).um
      for (std::sregex_iterator it(ml[j].begin(), ml[j].end(), num), end; it != end; ++it)
        if (std::fabs(std::stod((*it)[0]) - v) < 1e-9) agrees = true;
    Rule& r = d.rules_[name];
    if (r.name.empty()) {
      r.name = name;
      r.um = v;
    } else if (std::fabs(r.um - v) > 1e-9) {
      r.um = std::nan("");  // the two sources disagree: an error if the generator asks for it
    }
    std::string where = fs::relative(maximal, dir).string();
    if (has_lit && !agrees) r.um = std::nan("");  // message and body disagree: an error if asked for
    r.sources.push_back({where, int(i + 1), "maximal"});
  }
  return d;
}

long Deck::to_grid(const std::string& name, double um, bool area, const std::string& where) const {
  const double g = grid_nm_ / 1000.0;
  const double q = area ? um / (g * g) : um / g;
  const long n = std::lround(q);
  if (std::fabs(q - n) > 1e-6)
    throw DeckError("rule " + name + " = " + std::to_string(um) + " is off the " +
                    std::to_string(grid_nm_) + " nm grid (" + where + ")");
  return n;
}

const Rule& Deck::rule(const std::string& name) const {
  auto f = rules_.find(name);
  if (f == rules_.end())
    throw DeckError("rule " + name + " not found in " + dir_ +
                    "/rule_decks/sg13g2_tech_default.json nor in rule_decks/sg13g2_maximal.drc");
  return f->second;
}

const Rule& Deck::fetch(const std::string& name, bool area) const {
  const Rule& r = rule(name);
  std::string where;
  for (auto& s : r.sources) where += (where.empty() ? "" : ", ") + s.file + ":" + std::to_string(s.line);
  if (std::isnan(r.um)) throw DeckError("rule " + name + " has conflicting values in " + where);
  if (!used_.count(name)) {
    used_.insert(name);
    used_order_.push_back(name);
  }
  auto& mr = const_cast<Rule&>(r);
  mr.area = area;
  mr.grid = to_grid(name, r.um, area, where);
  return r;
}

long Deck::len(const std::string& name) const { return fetch(name, false).grid; }
long Deck::area(const std::string& name) const { return fetch(name, true).grid; }

void Deck::override_rule(const std::string& name, double um) {
  Rule& r = const_cast<Rule&>(rule(name));
  r.um = um;
  r.overridden = true;
}

std::map<std::string, LayerNum> load_layers(const std::string& lyp_path) {
  // Each <properties> block of the lyp holds <name>Activ.drawing</name> then <source>1/0</source>.
  auto lines = read_lines(lyp_path);
  std::map<std::string, LayerNum> out;
  const std::regex nm(R"(<name>([A-Za-z0-9_]+\.[A-Za-z0-9_]+)</name>)");
  const std::regex src(R"(<source>([0-9]+)/([0-9]+)</source>)");
  std::string name;
  for (auto& l : lines) {
    std::smatch m;
    if (std::regex_search(l, m, nm)) name = m[1];
    else if (std::regex_search(l, m, src) && !name.empty()) {
      out[name] = {std::stoi(m[1]), std::stoi(m[2])};
      name.clear();
    }
  }
  if (out.empty()) throw DeckError(lyp_path + ": no layers found");
  return out;
}

TechLef load_tech_lef(const std::string& path, long grid_nm) {
  auto lines = read_lines(path);
  TechLef t;
  t.file = path;
  std::string layer;
  const std::regex lay(R"(^\s*LAYER\s+(\S+)\s*$)");
  const std::regex kv(R"(^\s*(PITCH|WIDTH)\s+([0-9.]+)\s*;)");
  for (size_t i = 0; i < lines.size(); ++i) {
    std::smatch m;
    if (std::regex_match(lines[i], m, lay)) layer = m[1];
    else if (std::regex_search(lines[i], m, kv)) {
      long v = std::lround(std::stod(m[2]) * 1000.0);
      if (v % grid_nm) throw DeckError(path + ":" + std::to_string(i + 1) + ": off-grid " + std::string(m[1]));
      v /= grid_nm;
      if (layer == "Metal1" && m[1] == "PITCH" && !t.m1_pitch) t.m1_pitch = v;
      if (layer == "Metal2" && m[1] == "PITCH" && !t.m2_pitch) t.m2_pitch = v;
      if (layer == "Metal1" && m[1] == "WIDTH" && !t.m1_width) t.m1_width = v;
    }
  }
  if (!t.m1_pitch || !t.m2_pitch || !t.m1_width)
    throw DeckError(path + ": Metal1/Metal2 PITCH or Metal1 WIDTH missing");
  return t;
}

}  // namespace ortap
