# TUNREF layout: the drawn cells, built by Magic in batch from the kit's device generators, into build/layout/.
#   make -C layout          every drawn cell (GDS and .mag in build/layout/)
#   make -C layout png      the small layout pictures in doc/ (KLayout)
# Nothing built here is committed.
MAGIC ?= magic
KLAYOUT ?= klayout
RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OUT := ../build/layout
CELLS := tunref_core tunref_ota tunref_chop
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all png clean
all: $(CELLS:%=$(OUT)/%.gds)

$(OUT)/%.gds: %.tcl draw.tcl
	@mkdir -p $(OUT)
	$(MAGIC) -dnull -noconsole -rcfile $(RC) $< > $(OUT)/$*.magic.log 2>&1 < /dev/null || { tail -20 $(OUT)/$*.magic.log; exit 1; }
	@grep -q "Generating output for cell $*" $(OUT)/$*.magic.log || { tail -20 $(OUT)/$*.magic.log; echo "layout: $* not written" >&2; exit 1; }

png: all
	$(KLAYOUT) -zz -r png.py -rd gds_dir=$(OUT) -rd out_dir=../doc -rd cells=$(subst $(space),$(comma),$(CELLS))

clean:
	rm -f $(CELLS:%=$(OUT)/%.gds) $(CELLS:%=$(OUT)/%.mag) $(CELLS:%=$(OUT)/%.magic.log)
