# MOUFLON-SAR

CONFIG := signoff/mouflon.toml
CORNER ?= tt

.PHONY: test pytest signoff sndr tables layout layout-png clean

# README test command: measurement tests, the layout, then every configuration, then the open items
test: pytest layout signoff

pytest:
	python3 -m pytest -q

signoff:
	@status=0; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run -j $$(nproc) "$$config" || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# main job: the SNDR bench at one corner
sndr:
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

clean:
	rm -rf build
