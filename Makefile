CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/musbiquad.toml
PYTHON ?= python3
CORNER ?= tt
BENCHES := ac trim thd noise wake supply step ivloop

.PHONY: test pytest signoff lock $(BENCHES) crossings clean

# the whole filter at one corner, while designing
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# sign-off on every configuration; only SIGNOFF PASS is signed off
signoff:
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

lock:
	signoff lock

clean:
	rm -rf build
