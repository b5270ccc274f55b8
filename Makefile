# MOUFLON-SAR

CONFIG := signoff/mouflon.toml
DUTY_CONFIG := signoff/mouflon_duty.toml
CROSSINGS := signoff/crossings/mouflon_crossings.toml
CROSSING_CORNERS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_high,ff_passives_slow,ss_passives_fast
CROSSING_BENCHES := comparator_delay comp_offset exclusive cic_step event_weight unselected clock_timeout timing sampler
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: test pytest signoff sndr tables layout layout-png rtl crossings solver-table clean

# README test command: measurement tests, the layout and the output register, then every
# configuration, then the open items
test: pytest layout rtl signoff

pytest:
	python3 -m pytest -q

# The duty configuration runs beside the others on two more cores: its two runs take about an
# hour each, and in mouflon.toml they would start only after every locked row's runs.
signoff:
	@status=0; mkdir -p build; \
	echo "signoff run $(DUTY_CONFIG) (beside the others, log in build/signoff_duty.log)"; \
	signoff run -j 2 $(DUTY_CONFIG) > build/signoff_duty.log 2>&1 & duty=$$!; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml|$(DUTY_CONFIG)) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) "$$config" || status=1; \
	done; \
	wait $$duty || status=1; \
	echo "signoff run $(DUTY_CONFIG)"; cat build/signoff_duty.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# main job: the SNDR bench at one corner
sndr: layout rtl
	signoff sim $(CONFIG) sndr --corner $(CORNER)

# sizing tables from ngspice
tables:
	python3 scripts/characterise.py

# CIC array and its cell as GDS (build/gds/cic_array.gds, cic_cell.gds), from the gdstk script
layout:
	python3 layout/cic_array.py

# output register for ngspice's d_cosim: an Icarus image for the register's own deck, and a
# Verilator library for the sndr bench
# The sndr deck runs a second transient after reset, where an Icarus instance reloads with no
# ports, so that deck takes Verilator's. vlnggen builds in the current folder and names the
# library after the first .v file.
rtl: build/rtl/sar_out_cosim.vvp build/rtl/sar_out_cosim.so

build/rtl/sar_out_cosim.vvp: rtl/sar_out.sv rtl/sar_out_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_out_cosim -o $@ rtl/sar_out.sv rtl/sar_out_cosim.sv

build/rtl/sar_out_cosim.so: rtl/sar_out.sv rtl/sar_out_cosim.sv
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cp rtl/sar_out_cosim.sv build/rtl/verilator/sar_out_cosim.v
	cp rtl/sar_out.sv build/rtl/verilator/sar_out.v
	cd build/rtl/verilator && ngspice vlnggen -- -sv --top-module sar_out_cosim sar_out_cosim.v sar_out.v
	mv build/rtl/verilator/sar_out_cosim.so $@

# small plot of the array for the documents
layout-png:
	python3 layout/cic_array.py --png doc/plots/cic_array_layout.png

# each block's shortest bench at the crossings, nominal devices, and sndr at 45 and 55 % duty
# The mismatch rows are left out with --samples 0, so their common-mode points are given here.
# A failing run is recorded in its log and does not stop the others.
crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  case $$bench in comp_offset|comparator_delay) points="--at cm_drop=0,0.15,0.3" ;; *) points="" ;; esac; \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 $$points -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 \
	    || echo "crossings: $$bench failed" >> build/crossings/failed.txt; \
	done
	for duty in 0.45 0.55; do \
	  signoff sim $(CROSSINGS) sndr --corner slow_cold,ss_hot_low --samples 0 --at duty=$$duty -j $(JOBS) \
	    --out build/crossings/sndr_duty$$duty > build/crossings/sndr_duty$$duty.txt 2>&1 \
	    || echo "crossings: sndr at duty $$duty failed" >> build/crossings/failed.txt; \
	done
	cat build/crossings/*.txt

# sndr step limit and tolerances against a 10 ps reference
solver-table: layout
	python3 scripts/solver_table.py $(JOBS)

clean:
	rm -rf build
