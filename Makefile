BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
TEMPLATE := template/sg13g2_slice.toml
CELLS := drs_th22_1 drs_nclbit_1
PYTHON ?= python3
JOBS ?= $(shell nproc)
# prints how long a recipe took, for the step table of CI
timed = start=$$(date +%s); $(1); status=$$?; echo "time: $@ $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: study check setup tools cells extract lib views specify compare unit signoff pending clean

study: setup cells lib signoff pending

check: setup lib unit signoff pending

setup:
	@$(call timed,bash scripts/setup.sh)

tools:
	@$(call timed,bash scripts/build_tools.sh $(CMAKE_BUILD) $(JOBS))

# the cells solve in parallel, one z3 thread each, and each prints its own lines in one block
cells: tools
	@$(call timed,$(MAKE) --no-print-directory --output-sync=target -j$(JOBS) $(CELLS:%=$(BUILD)/gds/%.gds))

# a fault's build names one cell's GDS, so that only the cells its patch touches are made again
.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.spice cells/$$*/$$*.toml $(TEMPLATE) $(CMAKE_BUILD)/drsgen
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	$(CMAKE_BUILD)/drsgen --template $(TEMPLATE) --cell cells/$* --gds $@ --lef $(BUILD)/lef/$*.lef

$(CMAKE_BUILD)/drsgen:
	bash scripts/build_tools.sh $(CMAKE_BUILD) $(JOBS)

# the sign-off's extraction, which drschar characterises
extract: cells
	@$(call timed,signoff extract signoff/regstudy.toml $(CELLS))

lib: tools extract
	@$(call timed,$(CMAKE_BUILD)/drschar --config lib/drs_char.toml --out $(BUILD)/lib --work $(BUILD)/char --jobs $(JOBS))

# refresh the committed abstracts and Liberty files from a fresh build
views: cells lib
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/

# the Verilog delays, from the committed typical Liberty at one slew and load
SPECIFY_SLEW := 0.08
SPECIFY_LOAD := 0.005
specify: tools
	$(CMAKE_BUILD)/drschar specify --lib lib/drs_tt.lib --slew $(SPECIFY_SLEW) --load $(SPECIFY_LOAD) $(addprefix cells/,$(CELLS))

# drs_th22_1 against the kit's C-element, for the README
compare: tools
	$(CMAKE_BUILD)/drschar compare --drs-tt lib/drs_tt.lib --drs-ss lib/drs_ss.lib

# test_kitcmp.py reads the Liberty that lib has just written
unit: cells extract lib
	@$(call timed,ctest --test-dir $(CMAKE_BUILD) --output-on-failure && \
	  DRS_BUILD=$(CMAKE_BUILD) $(PYTHON) -m pytest -q -rP tests)

signoff: cells lib
	@$(call timed,signoff run signoff/regstudy.toml)

pending:
	@echo "signoff/pending:"
	@awk '!/^#/ && NF' signoff/pending

clean:
	rm -rf $(BUILD)
