# Thin wrappers around cargo, ubage and signoff
JOBS ?= 2
UBAGE := target/release/ubage

.PHONY: all build test unit signoff clean

all: build

$(UBAGE): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs decks/*.sp)
	cargo build --release --locked

build: $(UBAGE)
	$(UBAGE) build --jobs $(JOBS) --quiet

unit:
	cargo test --release --locked

signoff: build
	signoff run signoff/ubage.toml

test: unit build
	signoff run signoff/ubage.toml 2>&1 | tee build/signoff.out
	$(UBAGE) report fresh --signoff build/signoff/ubage/report.json --out reports/fresh_tt_R.md

clean:
	rm -rf build
