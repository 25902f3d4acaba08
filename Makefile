# Thin wrappers around cargo, ubage and signoff
JOBS ?= 2
UBAGE := target/release/ubage

.PHONY: all build test unit proof signoff clean

all: build

$(UBAGE): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs decks/*.sp)
	cargo build --release --locked

build: $(UBAGE)
	$(UBAGE) build --jobs $(JOBS) --quiet --summary build/reports/first.json

unit:
	cargo test --release --locked

# the threshold-shift knob on the six device models, and the impact-ionisation probe that HCI depends on
proof: $(UBAGE)
	$(UBAGE) shift-proof --jobs $(JOBS) --quiet --report reports/shift_proof.md
	$(UBAGE) probe-iii --jobs $(JOBS) --quiet

signoff: build
	signoff run signoff/ubage.toml

# the rerun shows what the cache saves; signoff's output is kept for .ci/run to read its last line
test: unit proof build
	$(UBAGE) build --jobs $(JOBS) --quiet --summary build/reports/rerun.json
	tests/mapping.sh build/lib/*/*.lib
	signoff run signoff/ubage.toml > build/signoff.out 2>&1; status=$$?; cat build/signoff.out; exit $$status
	$(UBAGE) report fresh --first build/reports/first.json --rerun build/reports/rerun.json --out reports/fresh_tt_R.md
	$(UBAGE) report kit --first build/reports/first.json --rerun build/reports/rerun.json --out reports/kit_tt_R.md --plots build/reports

clean:
	rm -rf build
