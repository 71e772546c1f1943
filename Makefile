# aegtrimchain

CONFIG := signoff/aegtrimchain.toml
BENCHES := ac s11 noise stb startup power pulse trim system
COSIM := build/cosim/trim_cosim.so

.PHONY: all cosim lint test signoff trim-corners typical check clean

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
	signoff run $(CONFIG)

# Mismatch seeds of the trim bench at the extreme corners, which signoff run samples at tt only
trim-corners: cosim
	@for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner | tee build/trim_$$corner.txt; \
	  grep "^row residual_offset" build/trim_$$corner.txt > build/trim_rows_$$corner.txt; \
	  test -s build/trim_rows_$$corner.txt || { echo "no residual offset row printed at $$corner"; exit 1; }; \
	  if grep -v ", met on" build/trim_rows_$$corner.txt; then echo "residual offset not met at $$corner"; exit 1; fi; \
	done

# Run every bench at the typical corner and print its figures
typical: cosim
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

check: lint cosim test signoff trim-corners

clean:
	rm -rf build
