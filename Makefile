PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK ?= sky130A

LEAVES := phr_follower phr_resetgate phr_refcap phr_sink phr_rarray phr_bias phr_opamp phr_mux8
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
OSDI := build/osdi/phr_isfet.osdi build/osdi/phr_channel_model.osdi
RTL := rtl/phr_seq.sv
COSIM := build/seq/phr_seq_cosim.vvp build/seq/phr_seq8_cosim.vvp

PAIR_LEAVES := phr_follower phr_resetgate phr_refcap phr_sink
DIFFAMP_LEAVES := phr_rarray phr_opamp
DRAWN := phr_pair phr_diffamp phr_bias phr_mux8
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists osdi cosim test channel clean layout render

all: netlists osdi cosim layout

netlists: $(NETLISTS) build/netlist/phr_pair.spice build/netlist/phr_diffamp.spice

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# schematics of the drawn levels for LVS: ideal capacitors in the leaves are
# estimated wire loads, which extraction replaces
build/netlist/phr_pair.spice: spice/phr_pair.spice $(PAIR_LEAVES:%=build/netlist/%.spice)
	sed '/^[Cc]/d' $(PAIR_LEAVES:%=build/netlist/%.spice) spice/phr_pair.spice > $@

build/netlist/phr_diffamp.spice: spice/phr_diffamp.spice $(DIFFAMP_LEAVES:%=build/netlist/%.spice)
	sed '/^[Cc]/d' $(DIFFAMP_LEAVES:%=build/netlist/%.spice) spice/phr_diffamp.spice > $@

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

render: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/render.py
	$${PYTHON_EXE:-python3} layout/render.py $< $@ 1200

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

cosim: $(COSIM)

build/seq/phr_seq_cosim.vvp: $(RTL) rtl/phr_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $^

# the eight-channel ports are declared under PHR_SEQ_SCAN
build/seq/phr_seq8_cosim.vvp: $(RTL) rtl/phr_seq8_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -DPHR_SEQ_SCAN -o $@ $^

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

# datasheet curves, error budget and results page from the last whole run of each
# configuration; the curves need rsvg-convert
CONFIGS := phr_channel phr_pair phr_diffamp phr_bias
RUN = signoff run on $(CONFIGS:%=signoff/%.toml) at $$(git describe --always --dirty)

.PHONY: plots
plots:
	PLOT_RUN="$(RUN)" tclsh scripts/datasheet_plots.tcl build/signoff/phr_channel/spec tt doc

.PHONY: reports
reports:
	tclsh scripts/error_budget.tcl build/signoff/phr_channel/spec/values.csv "$(RUN)" doc/error_budget.rst
	tclsh scripts/results_doc.tcl "$(RUN)" doc/results.rst \
		$(foreach config,$(CONFIGS),$(config) build/signoff/$(config)/spec/table.md)

# channel model records outside CI: results, failures too, go to doc/model_records.rst
RECORDS_HOLD := signoff sim signoff/phr_channel.toml hold --corner tt -j 1 --out build/records/hold
RECORDS_MODEL := signoff sim signoff/phr_channel.toml model --corner tt -j 1 --out build/records/model

.PHONY: records
records: all
	@rm -rf build/records && mkdir -p build/records
	@hold=0; model=0; \
	$(RECORDS_HOLD) > build/records/hold.log 2>&1 || hold=$$?; \
	$(RECORDS_MODEL) > build/records/model.log 2>&1 || model=$$?; \
	tclsh scripts/records.tcl build/records "$$(git describe --always --dirty)" "$(RECORDS_HOLD)" $$hold \
		"$(RECORDS_MODEL)" $$model build/records/model/spec/model/tt/parameters.txt doc/model_records.rst

# solver convergence outside CI: every bench that holds a gate at the configuration's reltol
# and at half of it, at tt, or at ff for the rows that only ff judges, with two samples for
# the rejection bench; the comparison, failures too, goes to doc/notes/solver-convergence.rst
RELTOL := 1e-4
HALF_RELTOL := 5e-5
CONVERGENCE := signoff sim signoff/phr_channel.toml
CONVERGENCE_RUNS := tt:channel,gain,linearity,wake,supply,supply_step,crossing,hold,hold_loss,model:0 \
	ff:sleep,drift:0 tt:rejection:2

.PHONY: convergence
convergence: all
	@rm -rf build/convergence && mkdir -p build/convergence
	@for reltol in $(RELTOL) $(HALF_RELTOL); do for run in $(CONVERGENCE_RUNS); do \
		corner=$${run%%:*}; rest=$${run#*:}; benches=$${rest%%:*}; samples=$${rest#*:}; \
		out=build/convergence/$$reltol/$$corner-$$samples; mkdir -p build/convergence/$$reltol; \
		$(CONVERGENCE) $$(echo $$benches | tr , ' ') --corner $$corner --samples $$samples -j 4 \
			-D reltol=$$reltol --out $$out > $$out.log 2>&1 || { tail -20 $$out.log; exit 1; }; \
		done; { echo row,where,value,unit,netlist; for values in build/convergence/$$reltol/*/spec/values.csv; do \
		tail -n +2 $$values; done; } > build/convergence/$$reltol/values.csv; done
	tclsh scripts/compare_doc.tcl convergence build/convergence/$(RELTOL)/values.csv \
		build/convergence/$(HALF_RELTOL)/values.csv $(RELTOL) "make convergence" "$$(git describe --always --dirty)" \
		doc/notes/solver-convergence.rst

# T_cal against the reset pfet drain's junction current outside CI: the hold bench at ff with
# that junction scaled to 0.8, 1 and 1.2; results, failures too, go to doc/junction_ratio.rst
JUNCTION = signoff sim signoff/phr_channel.toml hold --corner ff -j 4

.PHONY: junction
junction: all
	@rm -rf build/junction && mkdir -p build/junction
	@runs=""; for ratio in 0.8 1 1.2; do status=0; \
		$(JUNCTION) -D junction_ratio=$$ratio --out build/junction/$$ratio > build/junction/$$ratio.log 2>&1 || status=$$?; \
		runs="$$runs $$ratio $$status build/junction/$$ratio/spec/values.csv"; done; \
	tclsh scripts/compare_doc.tcl junction "make junction" "$$(git describe --always --dirty)" \
		doc/junction_ratio.rst $$runs
