# COMPARATOR OFFSET AT THE EXTREME CORNERS
# The offset row's 30 fixed-seed samples run at tt only, so this target repeats them at
# ss_cold and ff_hot. CI does not run it.
OFFSET_JOBS ?= 2

.PHONY: offset-corners
offset-corners: deps netlists layout
	signoff sim $(CONFIG) comparator_offset --corner ss_cold,ff_hot -j $(OFFSET_JOBS) --out build/signoff/offset-corners
