PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK ?= sky130A

LEAVES := phr_follower phr_resetgate phr_refcap phr_rarray phr_bias phr_opamp
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
OSDI := build/osdi/phr_isfet.osdi

.PHONY: all netlists osdi test channel clean

all: netlists osdi

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

test:
	@for t in tests/*.test; do tclsh $$t || exit 1; done

channel: all
	signoff sim signoff/phr_channel.toml channel --corner tt

clean:
	rm -rf build

.PHONY: isfet
isfet: build/osdi/phr_isfet.osdi
	ngspice -b benches/isfet.sp

# crossings outside CI: results, failures too, go to doc/crossings.rst
CROSSINGS := signoff sim benches/crossings.toml gain rejection stability sleep -j 2 --out build/crossings

.PHONY: crossings
crossings: all
	@mkdir -p build
	@status=0; $(CROSSINGS) > build/crossings.log 2>&1 || status=$$?; cat build/crossings.log; \
	tclsh scripts/crossings_doc.tcl benches/crossings.toml build/crossings/spec/values.csv build/crossings.log \
		"$(CROSSINGS)" doc/crossings.rst "$$(git describe --always --dirty)" || exit 1; exit $$status
