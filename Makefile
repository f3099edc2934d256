config := signoff/tutti_buffer.toml
benches := follow loop psrr short supply wakeup ramp release powerdown classab trim
corner ?= tt

.PHONY: all sim test tcltest signoff pending clean $(addprefix sim-,$(benches))

all: test

sim: $(addprefix sim-,$(benches))

$(addprefix sim-,$(benches)): sim-%:
	@signoff sim $(config) $* --corner $(corner) --out build/sim/$(corner)/$* | head -1

tcltest:
	tclsh tests/all.tcl

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending || true

test: tcltest
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
