# aarphi

CORNER ?= tt
FIN ?= 800e6
CONFIG := signoff/aarphi.toml
SIM := signoff sim $(CONFIG)

.PHONY: loop line pi detector divider sampler pump c2c test signoff \
        mismatch ripple layout model bringup datasheet

# closed loop on transistors
loop:
	$(SIM) loop --corner $(CORNER) --at fin=$(FIN)

# block benches
line pi detector sampler pump c2c:
	$(SIM) $@ --corner $(CORNER)

divider:
	$(SIM) divider --corner $(CORNER) --at fin=$(FIN)

# measurement tests
test:
	tclsh tests/all.tcl

# whole sign-off of every configuration
signoff:
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# parts that are not built yet
mismatch ripple layout model bringup datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1
