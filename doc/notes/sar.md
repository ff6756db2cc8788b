# SAR logic

The SAR (rtl/sar.sv) runs the sign-and-magnitude search that trims the stage. It is plain synchronous logic on the 250 kHz clock, with two exceptions: a capture flop clocked by the calibrate strobe, and a comparator clock gated on the falling edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 250 kHz clock |
| rst_n | in | asynchronous reset, active low |
| cal | in | calibrate strobe, rising edge starts a trim |
| gain | in | gain pin (1 selects 32, 0 selects 8) |
| dec | in | comparator decision, 1 when outp > outn |
| trim[8:0] | out | code, bit 8 is the sign |
| done | out | code valid |
| g32 | out | gain tap select to the level shift |
| cmpclk | out | comparator clock |

## Operation

The rising edge of cal sets the capture flop asynchronously, so a strobe of any width or phase is kept. The flop is held clear while busy, so a strobe during a trim is ignored, and a strobe held high past done does not start a second trim because only its edge counts. Rising clock edges are counted from the moment the flop is set.

| Edge | Action |
|---|---|
| 1 | capture flop sampled (first synchroniser stage) |
| 2 | code cleared to 0, busy set, g32 forced high, cmpclk follows clk |
| 3 | sign bit taken from the decision at code 0, bit 7 tried |
| 4 to 10 | bit k kept when the decision still equals the sign, bit k-1 tried |
| 11 | bit 0 decided, busy cleared, done set |

Sign bit 0 sources current into injp and moves outp - outn up. A positive output at code 0 (dec = 1) therefore gives sign 1, and a tried bit is kept while the decision still equals the sign. For a total offset x in LSB at the comparator, the search ends at the largest magnitude m that leaves x - m > 0 (sign 1) or x + m <= 0 (sign 0), clipped at 255.

done is the registered result gated by the inverted capture flop, so it falls as soon as a new strobe is captured and stays low until edge 11 of the new trim. A code is never flagged valid while a new trim is pending. g32 is busy OR gain, so a trim always runs at gain 32 and the pin applies again once idle.

cmpclk rests high while no search runs, which holds the comparator's latch in reset, so an idle comparator neither draws latch current nor kicks back on the stage outputs. During a search it follows clk: cmpclk is clk OR NOT (enable AND busy), where the enable copies busy on each falling edge. The enable rises on the falling edge after edge 2, so the first low phase of cmpclk decides code 0, and busy falls at edge 11 while clk is high, so the gate closes without a glitch. This gives exactly nine falling edges of cmpclk, after edges 2 to 10. The comparator evaluates on each falling edge and the SAR samples dec on the next rising edge. The code changes on the rising edge, so the analog loop has 2 us to settle before each decision.

The first cut gated cmpclk with AND, so it rested low, and the comparator sat in its evaluation phase whenever the SAR was idle. Its latch then flipped whenever the stage output changed sign, with the nodes of the off side floating, and at ff_cold the THD bench stopped with 'timestep too small' at a zero crossing of the 10 kHz output (the same run without the comparator went through). Fix: the gate is an OR and cmpclk rests high.

Note for the flow: cal is a clock of its own, and the capture flop's clear comes from busy and rst_n. A strobe that rises within the recovery time of busy falling at edge 11 may or may not be kept.

## d_cosim wrapper

rtl/sar_cosim.sv has one input vector and one output vector, because vlnggen reorders separate ports.

| Vector | Bits, MSB first |
|---|---|
| din[4:0] | dec, gain, cal, rst_n, clk |
| dout[11:0] | cmpclk, g32, done, trim[8:0] |

In an XSPICE instance the nodes of a vector are listed MSB first, for example `[dec_d gain_d cal_d rst_d clk_d]`.

## Build and benches

| Target | Command | Output |
|---|---|---|
| sar-lib | make sar-lib | build/sar/lib/sar_cosim.so |
| sar-tb | tests/sar/run_tb.sh | `failures = N` |
| sar-reset | tests/sar/run_reset.sh | `unknown_outputs = N` |

vlnggen names its library after the first source ending in .v and builds in the current folder. The make rule copies both sources into build/sar/lib under that suffix and runs `ngspice vlnggen sar_cosim.v sar.v` there. Verilator options cannot be passed on that command line, because ngspice takes them as its own options (`--top-module` was rejected), so the top is found by Verilator itself.

The Verilator testbench (tests/sar/sar_tb.sv) models the stage output as offset - signed code in LSB (sign 1 counts positive) and a comparator with its own offset, evaluated on the falling edge of cmpclk and held. It checks the code against the expected search result, done at edge 11, exactly nine comparator decisions, g32 against busy, cmpclk high whenever idle, and done low from the strobe until the new code. Offsets run over both signs, the range ends and beyond (up to 1000 LSB), with comparator offsets of 0 and 5.35 LSB of either sign. Offsets are kept off integer totals so that no decision is a tie. Other cases are a 100 ns strobe at eight clock phases, the code held after done, the gain pin at 8 and toggling during a trim, a strobe held past done, a strobe while busy, a second calibration with a changed offset, and a reset in the middle of a trim. The Icarus test (tests/sar/sar_reset.sv) asserts reset with the clock running and counts output bits that are x or z during and after reset.

## d_cosim deck

benches/blocks/sar_cosim.sp runs the compiled SAR through adc_bridge and dac_bridge, with kit sg13g2_buf_1 cells at transistor level between the bridges and the level shift, and the clock through a kit buffer. The decision comes from an ideal comparator stand-in driven by the level-shifted code, for this block bench only.

d_cosim opens its library when the transient starts, with dlopen on the path as given, so a relative path is taken from the current folder. A model card naming `$ROOT/build/sar/lib/sar_cosim.so` was tried and fails, because ngspice passes the string to dlopen unexpanded. The control language does expand environment variables: `cd $ROOT` followed by `run` in the .control section works, with the model card naming `build/sar/lib/sar_cosim.so`. This was run from a sign-off run folder and from a folder under /tmp with ROOT set. Without ROOT, ngspice reports `ROOT: no such variable` and the library fails to load. Note that anything the control section writes after the `cd` lands in the project root, so the deck writes no files.

## Results

| Figure | Value | Run |
|---|---|---|
| failures | 0 of 1852 checks | tests/sar/run_tb.sh |
| unknown_outputs | 0 | tests/sar/run_reset.sh |
| cycles, cal to done | 10.95 | sar_cosim.sp, tt and ss_cold |
| code at offset_lsb = -37.4 | sign 0, magnitude 37 | sar_cosim.sp, tt and ss_cold |
| code at offset_lsb = +200.3 | sign 1, magnitude 200 | sar_cosim.sp copy run from /tmp |
| CPU, whole deck | 0.54 s per simulated us | sar_cosim.sp, tt, 60 us in 32 s |
| CPU, d_cosim and its output bridges | 0.7 ms per simulated us | bridges and d_cosim with ideal sources, 6000 us, with and without the d_cosim |

The cost of the co-simulation is negligible. The deck's time goes into the 12 kit buffers and the level shift at a 10 ns step.

## OpenROAD flow

flow/run.sh takes rtl/sar.sv through the stock OpenROAD-flow-scripts of the kit's platform (sg13g2_stdcell, config flow/config.mk, constraints flow/sar.sdc) into $SIGNOFF_DIR or build/flow (`make flow`). Synthesis reads the SystemVerilog with read_slang. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, the tree is built with clusters of 8, and timing is repaired after the tree against the SDC read again with propagated clocks. The script then opens 6_final.odb with one Liberty at a time and the flow's 6_final.spef, applies a 5% derate (early 0.95, late 1.05), and prints the worst slacks and the detailed router's violation count from the route metrics. Bench `sar_flow` runs it for rows sar_setup, sar_hold and sar_route.

| Constraint | Value | Reason |
|---|---|---|
| clk | 4000 ns, 2 ns edges from sg13g2_buf_1 | the 250 kHz clock |
| cal | own clock, 4000 ns | the capture flop's clock. Its D is tied high, so the period bounds no path |
| cmpclk | generated, combinational from clk, on the output port | the comparator's clock, the reference of dec and of the code |
| dec | input delay 5 to 55 ns after the fall of cmpclk | up shifter 50 ns, a 1 LSB decision 4 ns, down shifter 1 ns |
| trim[8:0], g32 | output delay 1550 ns before the next fall of cmpclk | up shifters and the trim path's settling before the decision |
| done | output delay 2000 ns on clk | read by the chip's logic on clk |
| cal to clk and back | max delay 4000 ns, no hold check | a longer path adds a cycle to the strobe-to-done count |
| uncertainty | 0.2 ns setup, 0.05 ns hold | |

Paths left untimed, each with its reason in the SDC: rst_n (every register's D equals its reset value when it releases), gain (changes only while no trim runs), cal to done (done falls straight from the capture flop) and the enable into the cmpclk gate (only compare_enable rising while clk is low makes an edge, the intended first fall).

| Figure | Slow | Fast | Run |
|---|---|---|---|
| setup slack (ns) | 449.33 | 449.61 | `make flow`, 2 cores, seed 1, 75 s |
| hold slack (ns) | 0.403 | 0.140 | same run |
| router violations | 0 | | same run |

`signoff sim signoff/agatrim.toml sar_flow` on commit 92e30bf printed the same three figures (449.3329 ns, 0.1395 ns, 0) in 88 s. The setup slack is the margin of the code against the 1550 ns budget of the trim path. The hold slack is the flow's own repair against a margin of 0.1 ns.

The capture flop's clear (~rst_n | busy) and done share a race at the edge that ends a search: done must see finished fall before capture clears. In this layout the clear loses by 0.23 ns at fast and 0.4 ns at slow, so done does not glitch. OpenSTA does not time clear arcs by default, so no row guards this margin.

## Design failures met

| What failed | Cause | Fix |
|---|---|---|
| vlnggen built `verilated.so` in `_obj_dir` | it only recognises sources ending in .v | sources copied to build/sar/lib as .v |
| vlnggen stopped at `--top-module` | ngspice parsed the option as its own | option dropped, Verilator finds the top |
| figures in .control came out empty, and empty files appeared in the project root | `>` in a `let` line is output redirection, which wrote into $ROOT after the `cd`, and `round` and `4u` are not accepted there | `gt`, `floor(x + 0.5)` and `4e-6`, stray files removed |
| `.meas ... param=` failed with `insertnumber: fails` | netlist param measures fail when the run is started from .control | figures computed with `meas` and `let` in .control |
| one bench case reported a wrong code | offset -200.1 with comparator offset 5.1 is a tie at -195 LSB | comparator offset moved to 5.35 LSB |
| the first core was far larger than the cells need | 10% utilization | CORE_UTILIZATION 40, a core of about 3745 µm² that the stock grid accepts |
| Qt made a runtime folder under /tmp in the first flow run | the flow's openroad saves its final images | XDG_RUNTIME_DIR points into the work folder |
