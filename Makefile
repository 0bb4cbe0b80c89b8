SHELL := bash
.DELETE_ON_ERROR:

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlists

NETLISTS = build/netlists/delay_cell.spice build/netlists/ring.spice build/netlists/bias.spice \
	build/netlists/multiplier.spice build/netlists/bench_bias.spice
LAYOUTS = build/layout/delay_cell.gds build/layout/ring.gds
TABLES = build/tables/pelgrom.tsv
TABLE_SOURCES = bin/sendel sendel/kit.tcl sendel/pool.tcl sendel/tables.tcl sendel/mismatch.tcl sendel/cli.tcl
SIZES = build/sizes/ring.sizes

.PHONY: all netlists layouts tables sizes check-prediction trim-study lock-study signoff test unit time-ring clean

all: tables netlists layouts sizes

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# xschem exits with status 10 even when it writes the netlist, so the
# netlist itself is checked
build/netlists/%.spice: xschem/%.sch xschem/delay_cell.sch xschem/delay_cell.sym xschem/xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	$(XSCHEM) $< > build/netlists/$*.xschem.txt 2>&1 || true
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "xschem wrote no netlist for $*"; rm -f $@; exit 1; }

# further inputs of the bias and the top
build/netlists/bias.spice: xschem/bias.sym
build/netlists/multiplier.spice: xschem/bias.sch xschem/bias.sym xschem/squarer.sch xschem/squarer.sym xschem/link.sch xschem/link.sym \
	xschem/loop.sch xschem/loop.sym

build/netlists/bench_bias.spice: benches/bench_bias.tcl layout/rules.tcl build/netlists/delay_cell.spice $(SIZES)
	tclsh benches/bench_bias.tcl build/netlists/delay_cell.spice $(SIZES) > $@

build/layout/delay_cell.gds: layout/delay_cell.tcl layout/rules.tcl build/netlists/delay_cell.spice
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/delay_cell.tcl > build/layout/delay_cell.magic.txt 2>&1
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/ring.gds: layout/ring.tcl layout/delay_cell.tcl layout/rules.tcl build/netlists/ring.spice
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/ring.tcl > build/layout/ring.magic.txt 2>&1
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# device tables of every corner and temperature, and the kit's mismatch
tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES)
	bin/sendel tables

# the delay cell's sizes for the ring's plan, with the predicted figures
sizes: $(SIZES)

$(SIZES): plans/ring.tcl bin/sendel $(wildcard sendel/*.tcl) $(TABLES)
	bin/sendel size plans/ring.tcl

# the ring schematic at tt, ss and ff against Sendel's prediction
check-prediction: $(SIZES) build/netlists/ring.spice
	bin/sendel check $(SIZES)

# the coarse trim's coverage study: the trim sweep on the schematic at every
# corner of the limits file, one signoff sim a corner, reduced into its
# section of reports/trim.md
CORNERS = $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/multiplier.limits.toml)

trim-study: all
	@rm -rf build/trim && mkdir -p build/trim
	@for corner in $(CORNERS); do \
	    echo "trim sweep at $$corner"; \
	    signoff sim signoff/multiplier.toml trim_sweep --corner $$corner --schematic --at code=0,1,2,3,4,5,6,7 \
	        --out build/trim/$$corner > build/trim/$$corner.txt 2>&1 || { cat build/trim/$$corner.txt; exit 1; }; \
	done
	@head -n 1 build/trim/tt/spec/values.csv > build/trim/values.csv
	@for corner in $(CORNERS); do tail -n +2 build/trim/$$corner/spec/values.csv >> build/trim/values.csv; done
	tclsh benches/trim_study.tcl build/trim/values.csv $(SIZES) reports/trim.md

# the lock bench on the schematic at every corner and every place of the
# lock rows, reduced into its section of reports/lock.md; signoff sim exits
# with 1 when a binding row misses or gives no value (the spur rows, until
# the combiner exists), which the report shows, and with more on an error
lock-study: all
	@rm -rf build/lock build/lock.txt
	signoff sim signoff/multiplier.toml lock --schematic --out build/lock > build/lock.txt 2>&1; \
	    status=$$?; [ $$status -le 1 ] || { cat build/lock.txt; exit 1; }
	tclsh benches/lock_study.tcl build/lock/spec/values.csv reports/lock.md

signoff: all
	signoff run signoff/multiplier.toml

unit:
	tclsh tests/all.tcl ring_start.test phase_wiring.test interval_study.test bench_bias.test sendel.test sendel_size.test sendel_apply.test \
		sendel_trim.test trim_study.test lock_measure.test lock_study.test ci_cores.test

# every test file, the whole signoff run among them; the last line counts them
test: all
	tclsh tests/all.tcl

# one 57-reference-cycle transient of the extracted ring, for the CI budget
time-ring: all
	@mkdir -p build/timing
	signoff extract signoff/multiplier.toml ring
	sed -e 's|@LIB@|$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice|' benches/ring_timing.sp > build/timing/run.sp
	cd build/timing && ngspice -b run.sp > run.txt 2>&1
	grep -E 'Total analysis time|Transient timepoints|Total elapsed' build/timing/run.txt
	bash -c 'time signoff sim signoff/multiplier.toml ring --corner tt --samples 0' 2>&1 | grep -E '^ring tt|^(real|user|sys)' 

clean:
	rm -rf build
