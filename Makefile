XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota reset_switch comparator bias dac_unit dac_fine rstring input_switch

.PHONY: all netlists rtl clean
all: netlists rtl

netlists: $(CELLS:%=build/%.spice)

# xschem runs that start together can fail, so cells are netlisted one at a time
.NOTPARALLEL:
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
