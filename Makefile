# MOUFLON-SAR

CONFIG := signoff/mouflon.toml
CORNER ?= tt

.PHONY: test pytest signoff sndr tables clean

# README test command: measurement tests, then every configuration, then the open items
test: pytest signoff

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

clean:
	rm -rf build
