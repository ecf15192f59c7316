# Characterisation: Liberty per corner, Verilog models, and their checks K-lib and K-verilog
# (abtgate specification, sections 3, 5.1, 5.2 and 6). The method is written down in char/README.md.
#
#   make lib           one characterisation run per corner (tech/corners.tsv, CORNERS; one ngspice process per
#                      cell) on the Magic-extracted netlists with parasitic C -> build/lib/<lib>.lib
#   make verilog       build/cells/<cell>/<cell>.v from the tt Liberty and the cell's JSON
#   make update-views  copies build/lib/*.lib -> lib/ and the models -> cells/<short>/, then rewrites the
#                      planted-fault patches of tests/cases/K-lib and K-verilog for the new views
#   make K-lib         regenerates build/lib (every cell) and compares with lib/ the figures of the cells of
#                      CHECK_CELLS and the library's own entries (header, units, templates)
#   make K-verilog     committed models against the committed tt Liberty and their regenerated text

CHAR_CORNERS_TSV := tech/corners.tsv
# the Liberty's file name of a corner (column 7 of tech/corners.tsv)
char_lib = $(shell awk -F'\t' '$$1 == "$(1)" { print $$7 }' $(CHAR_CORNERS_TSV))
CHAR_LIBS    := $(foreach k,$(CORNERS),$(B)/lib/$(call char_lib,$(k)).lib)
CHAR_TT_NAME := $(call char_lib,tt)
CHAR_TT_LIB  := $(B)/lib/$(CHAR_TT_NAME).lib
CHAR_NETLISTS := $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).pex.spice $(B)/cells/$(c)/$(c).json)
# the code that makes the Liberty (not the checks' code)
CHAR_CODE    := char/characterise.py char/liberty.py char/boolexpr.py char/cellinfo.py char/reduce.py
CHAR_MODELS  := $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).v)

.PHONY: lib verilog update-views K-lib K-verilog

lib: $(CHAR_LIBS)

# one rule per corner; `make -j2 lib` runs the two corners side by side, one ngspice thread each
define char_corner_rule
$(B)/lib/$(call char_lib,$(1)).lib: $(CHAR_NETLISTS) $(CHAR_CODE) $(CHAR_CORNERS_TSV)
	mkdir -p $$(@D) $(B)/run/char/$(1)
	$(PYTHON) char/characterise.py --corner $(1) --cells "$(CELLS)" --cells-dir $(B)/cells \
	  --corners $(CHAR_CORNERS_TSV) --run $(B)/run/char/$(1) --out $$@.tmp
	mv $$@.tmp $$@
endef
$(foreach k,$(CORNERS),$(eval $(call char_corner_rule,$(k))))

verilog: $(CHAR_MODELS)

$(CHAR_MODELS): $(B)/cells/%.v: $(B)/cells/%.json $(CHAR_TT_LIB) char/verilog.py char/liberty.py char/boolexpr.py
	$(PYTHON) char/verilog.py --liberty $(CHAR_TT_LIB) --json $< --out $@

# double colon: other fragments may add their own views to update-views
update-views:: lib verilog
	mkdir -p lib
	for k in $(CORNERS); do n=$$(awk -F'\t' -v k=$$k '$$1 == k { print $$7 }' $(CHAR_CORNERS_TSV)); \
	  cp $(B)/lib/$$n.lib lib/$$n.lib; done
	for c in $(CELLS); do cp $(B)/cells/$$c/$$c.v cells/$$(echo $$c | sed 's/^abtgate__//')/$$c.v; done
	$(PYTHON) char/fault_patches.py --tt-lib lib/$(CHAR_TT_NAME).lib --cells "$(LOGIC_CELLS)"

# the checks regenerate their inputs themselves, so that a failed regeneration still writes a FAIL report
K-lib:
	mkdir -p $(B)/reports && rm -f $(B)/reports/K-lib.txt
	@$(call check_guard,K-lib,$(call check,$(CELLS)))
	$(MAKE) --no-print-directory -j$(words $(CORNERS)) lib || { echo "K-lib: FAIL (the Liberty could not be regenerated: make lib)" \
	  > $(B)/reports/K-lib.txt; exit 1; }
	$(PYTHON) char/klib.py --committed lib --regen $(B)/lib --corners $(CHAR_CORNERS_TSV) \
	  --corner-list "$(CORNERS)" --cells "$(call check,$(CELLS))" --run $(B)/run/char/K-lib \
	  --report $(B)/reports/K-lib.txt

K-verilog:
	mkdir -p $(B)/reports && rm -f $(B)/reports/K-verilog.txt
	@$(call check_guard,K-verilog,$(call check,$(CELLS)))
	$(MAKE) --no-print-directory $(foreach c,$(CELLS),$(B)/cells/$(c)/$(c).json) || { echo "K-verilog: FAIL \
	  (the cells' JSON could not be made)" > $(B)/reports/K-verilog.txt; exit 1; }
	$(PYTHON) char/kverilog.py --liberty lib/$(CHAR_TT_NAME).lib --cells "$(call check,$(CELLS))" --cells-dir $(B)/cells \
	  --models-dir cells --run $(B)/run/char/K-verilog --report $(B)/reports/K-verilog.txt
