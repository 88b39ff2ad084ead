BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
TEMPLATE := template/sg13g2_slice.toml
CELLS := drs_th22_1
PYTHON ?= python3
JOBS ?= $(shell nproc)
# prints how long a recipe took, for the step table of CI
timed = start=$$(date +%s); $(1); status=$$?; echo "time: $@ $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: study check setup tools cells views unit signoff pending clean

study: setup cells signoff pending

check: setup unit signoff pending

setup:
	@$(call timed,bash scripts/setup.sh)

tools:
	@$(call timed,bash scripts/build_tools.sh $(CMAKE_BUILD) $(JOBS))

cells: tools
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	@$(call timed,for cell in $(CELLS); do \
	  $(CMAKE_BUILD)/drsgen --template $(TEMPLATE) --cell cells/$$cell \
	    --gds $(BUILD)/gds/$$cell.gds --lef $(BUILD)/lef/$$cell.lef || exit 1; \
	done)

# refresh the committed abstracts from a fresh build
views: cells
	cp $(BUILD)/lef/*.lef lef/

unit: cells
	@$(call timed,ctest --test-dir $(CMAKE_BUILD) --output-on-failure && \
	  DRS_BUILD=$(CMAKE_BUILD) $(PYTHON) -m pytest -q -rP tests)

signoff: cells
	@$(call timed,signoff run signoff/regstudy.toml)

pending:
	@echo "signoff/pending:"
	@awk '!/^#/ && NF' signoff/pending

clean:
	rm -rf $(BUILD)
