SIGNOFF_CONFIG := signoff/dewtrip.toml

.PHONY: all test tt signoff lock clean

all: test

# measurement and search tests
test:
	mkdir -p build
	tclsh tests/all.tcl

# the whole circuit at the typical corner: release level on the 1 ms ramp
tt:
	signoff sim $(SIGNOFF_CONFIG) function --corner tt

signoff:
	mkdir -p build
	signoff run $(SIGNOFF_CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
