# aegtrimchain

CONFIG := signoff/aegtrimchain.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac s11 noise stb startup power pulse trim system
COSIM := build/cosim/trim_cosim.so

.PHONY: all cosim lint test signoff typical check clean

all: cosim

# Verilator library for d_cosim, rebuilt from the RTL
cosim: $(COSIM)

$(COSIM): rtl/trim_ctrl.sv benches/trim_cosim.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../benches/trim_cosim.v ../../rtl/trim_ctrl.sv
	test -f $(COSIM)

lint:
	verilator --lint-only -Wall rtl/trim_ctrl.sv

test:
	python3 -m pytest -q tests

signoff: cosim
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Run every bench at the typical corner and print its figures
typical: cosim
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

check: lint cosim test signoff

clean:
	rm -rf build
