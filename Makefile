# Ashledger: build, benches and checks, into build/

BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
# the venv's python3 first: signoff's post scripts and command benches call python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# one BLAS thread for the model, as one for each ngspice run
export OPENBLAS_NUM_THREADS := 1
# the kit's python with the klayout module: its PCells, and the layout's picture
export PYTHON_EXE ?= /opt/eda/bin/python3

CONFIGS := $(sort $(wildcard signoff/ashledger.toml signoff/ash_ota.toml))

.PHONY: all venv tables sizes rtl rtl-run cosim flow convert layout layout-png extracted test check review mc \
        datasheet-plots clean
all: rtl cosim

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# sizing tables from ngspice sweeps
tables: venv
	$(PYTHON) sizing/tables.py

# every block's sizes from the tables
sizes: venv
	@for s in sizing/size_*.py; do echo "== $$s"; $(PYTHON) $$s || exit 1; done

# controller bench (Verilator) and reset test (Icarus)
RTL_INC := $(BUILD)/rtl/inc
VFLAGS  := --binary --timing -Wno-fatal -Wno-WIDTH -Wno-UNUSEDSIGNAL --x-assign unique --x-initial unique

rtl: $(BUILD)/rtl/Vtb_ash_ctrl $(BUILD)/rtl/tb_reset

$(RTL_INC)/core_map.svh: tb/gen_tb_include.py cells/ash_core.spice rtl/ash_ctrl.sv \
                         tests/cases/thesis_tables.txt model/settings.py model/core_netlist.py \
                         model/thesis_tables.py | $(VENV)/.done
	$(PYTHON) tb/gen_tb_include.py $(RTL_INC)

$(BUILD)/rtl/Vtb_ash_ctrl: tb/tb_ash_ctrl.sv rtl/ash_ctrl.sv $(RTL_INC)/core_map.svh
	verilator $(VFLAGS) -I$(RTL_INC) tb/tb_ash_ctrl.sv rtl/ash_ctrl.sv --top-module tb_ash_ctrl \
	  -Mdir $(BUILD)/rtl/obj -o ../Vtb_ash_ctrl > $(BUILD)/rtl/verilator.log 2>&1 \
	  || { tail -30 $(BUILD)/rtl/verilator.log; exit 1; }

$(BUILD)/rtl/tb_reset: tb/tb_reset.sv rtl/ash_ctrl.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ tb/tb_reset.sv rtl/ash_ctrl.sv

rtl-run: rtl
	sh tb/rtl_bench.sh

# the controller for d_cosim
# vlnggen writes '.so' for .sv sources: renamed here
# the deck's bridges assume this port order: checked
cosim: $(BUILD)/cosim/ash_ctrl_cosim.so

$(BUILD)/cosim/ash_ctrl_cosim.so: rtl/ash_ctrl_cosim.sv rtl/ash_ctrl.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/ash_ctrl_cosim.sv rtl/ash_ctrl.sv $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module ash_ctrl_cosim ash_ctrl_cosim.sv ash_ctrl.sv \
	  > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	grep -q 'VL_DATA([0-9]*,din,3,0)' $(BUILD)/cosim/_obj_dir/inputs.h
	test "$$(grep -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*,0)' $(BUILD)/cosim/_obj_dir/outputs.h | sed 's/VL_DATA([0-9]*,//' | tr '\n' ' ')" = "sw_o,29,0) st_o,17,0) "
	mv $(BUILD)/cosim/.so $@

# the controller's layout, OpenROAD flow
flow: venv
	sh flow/run.sh

# the converter at tt, nominal
convert: venv cosim extracted
	signoff sim signoff/ashledger.toml adc_dc --corner tt --samples 0

# the drawn op-amp
GDS := $(BUILD)/gds/ash_ota.gds $(BUILD)/gds/ash_cmfb.gds
layout: $(GDS)

$(GDS) &: layout/ash_ota.py layout/pcells.py cells/ash_ota.spice cells/ash_cmfb.spice cells/ash_tg.spice \
          | $(VENV)/.done
	$(PYTHON) layout/ash_ota.py $(BUILD)/gds

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(BUILD)/gds/ash_ota.gds doc/ash_ota_layout.png

# the drawn cells' extraction, fingers merged
# signoff extract on ash_ota.toml: it has no extracted key
STDCELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
REDUCED  := $(BUILD)/extracted_reduced/ash_ota.spice $(BUILD)/extracted_reduced/ash_cmfb.spice
extracted: $(REDUCED)

$(REDUCED) &: $(GDS) layout/reduce_pex.py cells/ash_ota.spice cells/ash_cmfb.spice cells/ash_tg.spice \
              signoff/ash_ota.toml | $(VENV)/.done
	rm -f $(REDUCED)
	signoff extract signoff/ash_ota.toml ash_ota ash_cmfb
	@mkdir -p $(BUILD)/extracted_reduced
	$(PYTHON) layout/reduce_pex.py ash_ota $(BUILD)/extracted/ash_ota.spice $(BUILD)/extracted_reduced/ash_ota.spice \
	  cells/ash_ota.spice
	$(PYTHON) layout/reduce_pex.py ash_cmfb $(BUILD)/extracted/ash_cmfb.spice $(BUILD)/extracted_reduced/ash_cmfb.spice \
	  cells/ash_cmfb.spice cells/ash_tg.spice $(STDCELLS)

# tests and sign-off
test: venv
	$(PYTHON) -m pytest -q tests

check: test rtl cosim layout extracted
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# more mismatch seeds, outside CI
mc: venv cosim extracted
	$(PYTHON) tools/mc.py

# design review corner runs, outside CI
review: venv cosim extracted
	$(PYTHON) tools/review_runs.py

# the datasheet's curves (tools/datasheet_plots.py)
# runs kept in build/datasheet/ (signoff sim empties its own): delete it to rerun
DS     := $(BUILD)/datasheet
SIMDIR := $(BUILD)/signoff/ashledger.sim
datasheet-plots: $(DS)/settle/settle.txt $(DS)/ota_noise/run.log $(DS)/comp_tt.done $(DS)/comp_ss_hot.done \
                 | $(VENV)/.done
	$(PYTHON) tools/datasheet_plots.py plots

$(DS)/settle/settle.txt: | $(REDUCED)
	signoff sim signoff/ashledger.toml ota_settle --corner ss_cold --samples 0
	rm -rf $(DS)/settle && mkdir -p $(DS) && cp -r $(SIMDIR).ota_settle/spec/ota_settle/ss_cold $(DS)/settle

$(DS)/ota_noise/run.log: | $(REDUCED)
	signoff sim signoff/ashledger.toml ota_noise --corner ss_hot --samples 0
	rm -rf $(DS)/ota_noise && mkdir -p $(DS) && cp -r $(SIMDIR).ota_noise/spec/ota_noise/ss_hot $(DS)/ota_noise

# comp, then its deck at each overdrive, two runs at once
$(DS)/comp_%.done: | $(REDUCED)
	signoff sim signoff/ashledger.toml comp --corner $* --samples 0
	$(PYTHON) tools/datasheet_plots.py comp-sweep $* $(SIMDIR).comp/spec/comp/$*
	touch $@

clean:
	rm -rf $(BUILD)
