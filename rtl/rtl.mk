# Calibration logic, compiled by Verilator for ngspice's d_cosim

COSIM_SOURCES := rtl/zc_cal.sv rtl/zc_cal_cosim.sv
COSIM_LIBRARY := build/zc_cal_cosim.so

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its library after the first argument ending in .v and writes
# a bare ".so" when there is none, so we build in a scratch folder and rename.
# Its exit status stays 0 when Verilator or the compiler fails, hence the test.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/rtl.mk
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module zc_cal_cosim \
		$(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/cosim/.so $@
