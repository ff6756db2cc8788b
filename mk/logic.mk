# SAR logic: d_cosim library, Verilator bench, Icarus reset test

SAR_BUILD := build/sar
SAR_RTL   := rtl/sar.sv rtl/sar_cosim.sv
SAR_LIB   := $(SAR_BUILD)/lib/sar_cosim.so

.PHONY: sar-lib sar-tb sar-reset

sar-lib: $(SAR_LIB)

# vlnggen names its output after the first source ending in .v and builds in the
# current folder, so the sources are copied there under that suffix
$(SAR_LIB): $(SAR_RTL)
	rm -rf $(SAR_BUILD)/lib
	mkdir -p $(SAR_BUILD)/lib
	cp rtl/sar_cosim.sv $(SAR_BUILD)/lib/sar_cosim.v
	cp rtl/sar.sv $(SAR_BUILD)/lib/sar.v
	cd $(SAR_BUILD)/lib && ngspice vlnggen sar_cosim.v sar.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@ || (cat $(SAR_BUILD)/lib/vlnggen.log; false)

sar-tb:
	tests/sar/run_tb.sh

sar-reset:
	tests/sar/run_reset.sh
