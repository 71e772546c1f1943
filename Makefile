# aegtrimchain

CONFIG := signoff/aegtrimchain.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac s11 noise stb startup power wake wake_pulse pulse bank_load mismatch trim system dll dll_loop receiver
SAMPLED := trim wake mismatch
COSIM := build/cosim/trim_cosim.so build/cosim/sampler_cosim.so
LAYOUT := build/layout/core.gds
CROSSED := $(shell python3 -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('corners/crossed.toml', 'rb'))['corner']))")
BLOCK_BENCHES := s11 stb ac startup power pulse wake_pulse noise
# Crossing with the largest trim codes in the two-sample run
CROSSED_TRIM := ss_cold_rlow

.PHONY: all cosim layout picture lint test flow logic power-corners crossed drift dll-mismatch signoff typical check clean

all: cosim

# Verilator libraries for d_cosim, each rebuilt from its RTL and wrapper
# Both libraries share build/cosim, so each recipe clears only its own files.
cosim: $(COSIM)

build/cosim/trim_cosim.so: rtl/trim_ctrl.sv benches/trim_cosim.v
	rm -rf build/cosim/trim_cosim.so build/cosim/trim_cosim_obj_dir
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../benches/trim_cosim.v ../../rtl/trim_ctrl.sv
	test -f $@

build/cosim/sampler_cosim.so: rtl/sampler_ctrl.sv benches/sampler_cosim.v
	rm -rf build/cosim/sampler_cosim.so build/cosim/sampler_cosim_obj_dir
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../benches/sampler_cosim.v ../../rtl/sampler_ctrl.sv
	test -f $@

# Core layout, drawn by the Magic scripts
layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.tcl)
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null
	test -f $(LAYOUT)

# Picture of the drawn core for the documents
picture: $(LAYOUT)
	klayout -zz -r layout/render.py

lint:
	verilator --lint-only -Wall rtl/trim_ctrl.sv
	verilator --lint-only -Wall rtl/sampler_ctrl.sv

test:
	python3 -m pytest -q tests

# Logic through the stock OpenROAD flow, with its figures
flow:
	bash flow/run.sh
	bash flow/run.sh sampler_ctrl

# Logic bench and reset test in Icarus
logic:
	bash tb/run.sh
	bash tb/run.sh sampler_ctrl

signoff: cosim layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Run every bench at the typical corner and print its figures
# signoff sim draws no fewer than two samples, so the trim and wake rows take two seeds here. The
# trim coverage rows judge a sigma, which two seeds can't give, and their 30 DC runs take a minute.
typical: cosim layout
	signoff sim $(CONFIG) $(filter-out $(SAMPLED),$(BENCHES)) --corner tt
	signoff sim $(CONFIG) $(filter-out mismatch,$(SAMPLED)) --corner tt --samples 2
	signoff sim $(CONFIG) mismatch --corner tt

# Power at every corner, which sign-off holds at tt only
power-corners: cosim layout
	@for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) power --corner $$corner | grep "^power" || exit 1; done

# Each block's shortest bench at the crossed corners, outside sign-off, into
# doc/crossed.rst. A missed row must reach the table, so make goes on past
# signoff's exit status; a run that printed nothing fails the table.
crossed: cosim layout
	-signoff sim corners/crossed.toml $(BLOCK_BENCHES) --corner $(CROSSED) --out build/crossed/blocks
	-signoff sim corners/crossed.toml wake --corner $(CROSSED) --samples 2 --out build/crossed/wake
	-signoff sim corners/crossed.toml trim --corner $(CROSSED) --samples 2 --out build/crossed/trim
	-signoff sim corners/crossed.toml trim --corner $(CROSSED_TRIM) --samples 10 --out build/crossed/samples
	-signoff sim corners/crossed.toml mismatch --corner $(CROSSED_TRIM) --out build/crossed/mismatch
	python3 doc/crossed.py build/crossed "make crossed on commit $$(git rev-parse --short HEAD)"

# Offset at -40, 27 and 85 C with the codes of one trim at 27 C, outside sign-off, into
# doc/drift.rst. A seed over the limit must reach the table, so make goes on past
# signoff's exit status.
drift: cosim layout
	-signoff sim corners/drift.toml drift --corner tt --samples 10 --out build/drift
	python3 doc/drift.py build/drift "make drift on commit $$(git rev-parse --short HEAD)"

# DLL tap timing on 10 mismatch samples at ss_cold and ff_hot, outside sign-off, into
# doc/dll_mismatch.rst. A sample over the limit must reach the table, so make goes on past
# signoff's exit status.
dll-mismatch:
	-signoff sim $(CONFIG) dll --corner ss_cold --samples 10 --at edge=1n --out build/dll_mismatch/ss_cold
	-signoff sim $(CONFIG) dll --corner ff_hot --samples 10 --at edge=1n --out build/dll_mismatch/ff_hot
	python3 doc/dll_mismatch.py build/dll_mismatch "make dll-mismatch on commit $$(git rev-parse --short HEAD)"

check: lint cosim test signoff

clean:
	rm -rf build
