# Ortap blocks hardened with LibreLane: include from the top Makefile.
#   make librelane          LibreLane (flow HvxClassic, SCL hvx) from Verilog to GDS for LL_DESIGN
#   make librelane-signoff  kit DRC (--no_density --antenna), kit LVS (deep) on that GDS
# Everything is written under build/librelane/ (the PDK root, the venv's marker, each design's run).
LL_DESIGN   ?= ctrl33
LL_VENV     := build/librelane-venv
LL_PDK      := build/librelane/pdk
LL_WORK     := build/librelane/$(LL_DESIGN)
LL_RUN      := $(LL_WORK)/run
LL_SIGNOFF  := $(LL_WORK)/signoff
LL_CONFIG   := flow/librelane/$(LL_DESIGN)/config.yaml
LL_GDS      := $(LL_RUN)/final/gds/$(LL_DESIGN).gds
LL_ODB      := $(LL_RUN)/final/odb/$(LL_DESIGN).odb
LL_KIT      := $(PDK_ROOT)/ihp-sg13g2
LL_KLPY     ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LL_NPROC    := $(shell nproc)
LL_TIMEOUT  ?= 3600
LL_SRC      := $(wildcard flow/librelane/*.py flow/librelane/*.tcl flow/librelane/hvx/* flow/librelane/steps/*) \
               $(wildcard flow/platform/hvx/* flow/designs/$(LL_DESIGN)/* tools/antenna/*.py) $(LL_CONFIG)

.PHONY: librelane librelane-signoff librelane-drc librelane-lvs librelane-pdk

$(LL_VENV)/.done: flow/librelane/requirements.txt
	$(PYTHON3) -m venv $(LL_VENV)
	$(LL_VENV)/bin/pip install -q -r flow/librelane/requirements.txt
	touch $@

# A PDK root in which hvx is an SCL of ihp-sg13g2: the kit linked, our views linked.
$(LL_PDK)/.done: flow/librelane/pdk_root.py flow/librelane/hvx/config.tcl flow/platform/hvx/config.mk \
    flow/platform/hvx/make_tracks.tcl flow/platform/hvx/pdn.tcl lib/hvx.lef lib/hvx_tech.lef lib/hvx.v \
    $(wildcard lib/*.lib cells/*.cdl) build/gds/hvx.gds build/row.json
	$(PYTHON3) flow/librelane/pdk_root.py $(LL_PDK)
	touch $@
librelane-pdk: $(LL_PDK)/.done

# Verilog to GDS. LibreLane finds the flow HvxClassic in flow/librelane/librelane_plugin_hvx.py
# (PYTHONPATH); the run goes to build/ (--force-run-dir) instead of beside the config.
$(LL_WORK)/wall_time.txt: $(LL_VENV)/.done $(LL_PDK)/.done $(LL_SRC)
	rm -rf $(LL_WORK) && mkdir -p $(LL_RUN)
	start=$$(date +%s); \
	PYTHONPATH=$(abspath flow/librelane) timeout $(LL_TIMEOUT) $(LL_VENV)/bin/librelane \
	  --manual-pdk --pdk-root $(LL_PDK) --pdk ihp-sg13g2 --scl hvx --jobs $(LL_NPROC) \
	  --hide-progress-bar --force-run-dir $(LL_RUN) $(LL_CONFIG) > $(LL_WORK)/librelane.log 2>&1 \
	  || { tail -40 $(LL_WORK)/librelane.log; exit 1; }; \
	echo "librelane $(LL_CONFIG) (flow HvxClassic): $$(( $$(date +%s) - start )) s" > $@.tmp && mv $@.tmp $@
	@cat $@

librelane: $(LL_WORK)/wall_time.txt

# Kit DRC, maximal deck with antenna rules, as flow/flow.mk signs off the ORFS block. The verdict
# is the exit status (drc_time.txt) with the <item>s of the .lyrdb and run_drc.py's own verdict line.
$(LL_SIGNOFF)/drc_time.txt: $(LL_WORK)/wall_time.txt
	rm -rf $(LL_SIGNOFF)/drc && mkdir -p $(LL_SIGNOFF)/drc
	start=$$(date +%s); \
	timeout $(LL_TIMEOUT) $(LL_KLPY) $(LL_KIT)/libs.tech/klayout/tech/drc/run_drc.py \
	  --path=$(abspath $(LL_GDS)) --topcell=$(LL_DESIGN) \
	  --run_dir=$(abspath $(LL_SIGNOFF)/drc) --no_density --antenna --mp=$(LL_NPROC) \
	  > $(LL_SIGNOFF)/drc.log 2>&1; rc=$$?; \
	echo "run_drc.py --no_density --antenna --mp=$(LL_NPROC): $$(( $$(date +%s) - start )) s, exit $$rc" > $@
	@cat $@; grep -i "violated rules\|DRC Check Passed" $(LL_SIGNOFF)/drc.log | tail -1 || true

# CDL from the final database with fills and decaps, subcircuits from cells/*.cdl; kit LVS in
# deep mode (it exits 0 on a mismatch: the verdict is exit 0 and "Netlists match" in lvs.log).
$(LL_SIGNOFF)/lvs_time.txt: $(LL_WORK)/wall_time.txt $(LL_PDK)/.done flow/librelane/write_cdl.tcl
	rm -rf $(LL_SIGNOFF)/lvs && mkdir -p $(LL_SIGNOFF)/lvs
	cat $(sort $(wildcard cells/*.cdl)) > $(LL_SIGNOFF)/hvx.cdl
	HVX_ODB=$(abspath $(LL_ODB)) HVX_CDL=$(abspath $(LL_SIGNOFF)/hvx.cdl) \
	  HVX_CDL_OUT=$(abspath $(LL_SIGNOFF)/$(LL_DESIGN)_block.cdl) \
	  openroad -exit -no_init flow/librelane/write_cdl.tcl > $(LL_SIGNOFF)/write_cdl.log 2>&1 \
	  || { tail $(LL_SIGNOFF)/write_cdl.log; exit 1; }
	cat $(LL_SIGNOFF)/hvx.cdl $(LL_SIGNOFF)/$(LL_DESIGN)_block.cdl > $(LL_SIGNOFF)/$(LL_DESIGN).cdl
	start=$$(date +%s); \
	timeout $(LL_TIMEOUT) $(LL_KLPY) $(LL_KIT)/libs.tech/klayout/tech/lvs/run_lvs.py \
	  --layout=$(abspath $(LL_GDS)) --netlist=$(abspath $(LL_SIGNOFF)/$(LL_DESIGN).cdl) \
	  --topcell=$(LL_DESIGN) --run_dir=$(abspath $(LL_SIGNOFF)/lvs) --run_mode=deep \
	  > $(LL_SIGNOFF)/lvs.log 2>&1; rc=$$?; \
	echo "run_lvs.py --run_mode=deep: $$(( $$(date +%s) - start )) s, exit $$rc" > $@
	@cat $@; grep "| Status" $(LL_SIGNOFF)/lvs.log || true

librelane-drc: $(LL_SIGNOFF)/drc_time.txt
librelane-lvs: $(LL_SIGNOFF)/lvs_time.txt
librelane-signoff: librelane-drc librelane-lvs
