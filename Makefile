# Thin wrappers around cargo, ubage and signoff
JOBS ?= 2
UBAGE := target/release/ubage

.PHONY: all build test unit proof calibrate age fault-shifts signoff clean

all: build

$(UBAGE): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs decks/*.sp)
	cargo build --release --locked

build: $(UBAGE) age
	$(UBAGE) build --jobs $(JOBS) --quiet --summary build/reports/first.json

unit:
	cargo test --release --locked
	python3 -m unittest discover -s tests -p 'test_*.py'

# the threshold-shift knob on the six device models, and the impact-ionisation probe that HCI depends on
proof: $(UBAGE)
	$(UBAGE) shift-proof --jobs $(JOBS) --quiet --report reports/shift_proof.md
	$(UBAGE) probe-iii --jobs $(JOBS) --quiet

# the aging model's scale on the reference device, rerun against the committed file and checked by numpy and by
# hand-written decks
calibrate: $(UBAGE)
	$(UBAGE) calibrate --check --jobs $(JOBS) --quiet
	scripts/recompute_shifts.py reference --summary build/reports/recompute_reference.json
	tests/hand_decks.py --summary build/reports/hand_decks.json
	$(UBAGE) report calibration --out reports/calibration.md

# stress and the four end-of-life views of every cell, with every shift and aged netlist recomputed by numpy
age: $(UBAGE)
	$(UBAGE) age --jobs $(JOBS) --quiet --summary build/reports/age.json
	scripts/recompute_shifts.py cells --summary build/reports/recompute_cells.json

# what a planted fault of signoff/ubage.toml remakes: the crate and the shifts of one cell
fault-shifts: $(UBAGE)
	$(UBAGE) age --cells $(CELLS) --jobs $(JOBS) --quiet --summary build/reports/fault_age.json

signoff: build
	signoff run signoff/ubage.toml

# the rerun shows what the cache saves; signoff's output is kept for .ci/run to read its last line
test: unit proof calibrate age build
	$(UBAGE) build --jobs $(JOBS) --quiet --summary build/reports/rerun.json
	$(UBAGE) age --jobs $(JOBS) --quiet --summary build/reports/age_rerun.json
	tests/mapping.sh build/lib/*/*.lib
	signoff run signoff/ubage.toml > build/signoff.out 2>&1; status=$$?; cat build/signoff.out; exit $$status
	$(UBAGE) report fresh --first build/reports/first.json --rerun build/reports/rerun.json --out reports/fresh_tt_R.md
	$(UBAGE) report kit --first build/reports/first.json --rerun build/reports/rerun.json --out reports/kit_tt_R.md --plots build/reports
	$(UBAGE) report shifts --out reports/shifts_tt_R.md
	$(UBAGE) report aged --first build/reports/first.json --rerun build/reports/rerun.json --out reports/aged_tt_R.md

clean:
	rm -rf build
