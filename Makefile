# MOUFLON-SAR

CONFIG := signoff/mouflon.toml
CROSSINGS := signoff/crossings/mouflon_crossings.toml
CROSSING_CORNERS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_high,ff_passives_slow,ss_passives_fast
CROSSING_BENCHES := comparator_delay comp_offset exclusive cic_step event_weight unselected clock_timeout timing sampler
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: test pytest signoff sndr tables layout layout-png crossings solver-table clean

# README test command: measurement tests, the layout, then every configuration, then the open items
test: pytest layout signoff

pytest:
	python3 -m pytest -q

signoff:
	@status=0; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) "$$config" || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# main job: the SNDR bench at one corner
sndr: layout
	signoff sim $(CONFIG) sndr --corner $(CORNER)

# sizing tables from ngspice
tables:
	python3 scripts/characterise.py

# CIC array and its cell as GDS (build/gds/cic_array.gds, cic_cell.gds), from the gdstk script
layout:
	python3 layout/cic_array.py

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
