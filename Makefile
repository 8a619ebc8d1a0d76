PYTHON ?= python3
CORNER ?= tt
BUILD ?= build

.PHONY: setup test loop vco well pump window pd mismatch startup bandstep model noise loop-full pilot bandstep-segments signoff plots noise-plot clean crossings

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# unit tests of the measurements and the bench code
test: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner, outside signoff (CORNER=tt|ss|ff, TEMP=...)
# loop-full and pilot run the whole transistor loop: over an hour, never in CI
# bandstep-segments steps every load segment boundary and a step inside a segment, up at V_L and down at V_H, outside CI
loop vco well pump window pd mismatch startup bandstep model noise loop-full pilot bandstep-segments: setup
	$(PYTHON) -m punvo.characterise $@ --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --directory $(BUILD)/characterise

signoff: setup
	signoff run signoff/punvo.toml

# tuning and lock PNGs in doc/ from the tt vco and loop bench folders
plots: setup
	$(PYTHON) -m punvo.plots --directory $(BUILD)/characterise --output doc

# phase noise by source in doc/ from the ss noise bench folder (make noise CORNER=ss first)
noise-plot: setup
	$(PYTHON) -m punvo.noise $(BUILD)/characterise/noise/ss/budget.json --output doc/phase_noise_ss.png

clean:
	rm -rf $(BUILD)

# each block's shortest bench at the crossings of the corners, outside signoff; failures exit non-zero
crossings: setup
	$(PYTHON) -m punvo.crossings --directory $(BUILD)/crossings

# logic: Verilator lint and Yosys synthesis of rtl/, as the logic bench runs them
PDK_ROOT ?= /opt/pdk
CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_SOURCES = $(shell grep -v '^#' rtl/punvo_logic.f)

.PHONY: lint synth synth-map

lint:
	verilator --lint-only -Wall --timescale 1ns/1ps --top-module punvo_logic rtl/punvo_logic.vlt \
	  $(LOGIC_SOURCES) $(CELL_VERILOG)/sky130_fd_sc_hd__blackbox.v

synth:
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_verilog -lib $(CELL_VERILOG)/sky130_fd_sc_hd__blackbox.v; \
	  read_slang $(LOGIC_SOURCES) --top punvo_logic; synth -top punvo_logic; tee -o $(BUILD)/logic/stat.txt stat"
	grep -E '^ +[0-9]+ +cells' $(BUILD)/logic/stat.txt

# the same synthesis mapped onto the kit's cells at tt, 1.8 V, 25 C (cell count and area)
CELL_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

synth-map:
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/map.log -p "read_verilog -lib $(CELL_VERILOG)/sky130_fd_sc_hd__blackbox.v; \
	  read_slang $(LOGIC_SOURCES) --top punvo_logic; synth -top punvo_logic; dfflibmap -liberty $(CELL_LIBERTY); \
	  abc -liberty $(CELL_LIBERTY); opt_clean; tee -o $(BUILD)/logic/map_stat.txt stat -liberty $(CELL_LIBERTY)"
	grep -E 'cells|Chip area' $(BUILD)/logic/map_stat.txt
