# SAR logic

The SAR (rtl/sar.sv) runs the sign-and-magnitude search that trims the stage. It also applies a stored code on a load strobe, and keeps its code through power-down. It is plain synchronous logic on the 250 kHz clock, with three exceptions: a capture flop clocked by the calibrate strobe, a pending flag and a code register clocked by the load strobe, and a comparator clock gated on the falling edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 250 kHz clock |
| rst_n | in | asynchronous reset, active low |
| cal | in | calibrate strobe, rising edge starts a trim |
| gain | in | gain pin (1 selects 32, 0 selects 8) |
| dec | in | comparator decision, 1 when outp > outn |
| load | in | code load strobe, rising edge captures code_in |
| code_in[8:0] | in | code to load, bit 8 is the sign as in trim |
| pd | in | power-down, high = down |
| trim[8:0] | out | code, bit 8 is the sign |
| done | out | code valid |
| g32 | out | gain tap select to the level shift |
| cmpclk | out | comparator clock |

## Operation

The rising edge of cal sets the capture flop asynchronously, so a strobe of any width or phase is kept. The flop is held clear while busy or pd is high, so a strobe during a trim or a power-down is ignored, and a strobe held high past done does not start a second trim because only its edge counts. Rising clock edges are counted from the moment the flop is set.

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

Note for the flow: cal is a clock of its own, and the capture flop's clear comes from busy, pd and rst_n. A strobe that rises within the recovery time of busy falling at edge 11 may or may not be kept.

## Code load

The rising edge of load sets a pending flag and writes code_in into a nine-bit code register. Both are clocked by load itself, so a strobe of any width is kept and the code is the one present at the edge, whatever code_in does afterwards. The flag goes through the same one-stage synchroniser as the capture flop. Rising clock edges are counted from the load edge.

| Edge | Action |
|---|---|
| 1 | pending flag sampled (first synchroniser stage) |
| 2 | code register copied to trim, done set, load_applied set, which clears the pending flag |
| 3 | load_applied cleared, which releases the flag |

done is gated by the pending flag as it is by the capture flop, so it falls at the load edge and rises just after edge 2, when the flag clears. The comparator does not run, so cmpclk stays high, busy stays low and g32 follows the gain pin throughout. A load of sign 1 magnitude 0 (9'h100) and of sign 0 magnitude 0 (9'h000) are both applied as given.

The pending flag is held clear by busy, so a load during a trim is ignored and the trim ends with its own code. A load and a strobe seen at the same synchroniser edge start the trim, and the loaded code is dropped. Reset clears trim, the code register and the flag, and a load while rst_n is low is ignored. The code register itself is cleared only by reset, so a load that finds the flag held clear still writes it. That is harmless, because the register is read only at the edge that applies a pending load.

Two loads must be at least 12 µs (three clock periods) apart. A second load from edge 2 of the first to its edge 3 finds the flag held clear and is lost, while done stays high with the first code. A second load inside the setup and hold window of edge 2 changes the code register while trim copies it, and trim can then mix the two codes. Edge 3 comes at most three periods after the load. A second load before that window replaces the first one's code, and only the second code is applied.

| Parameter | Value | Run |
|---|---|---|
| code_in setup before the rise of load | 0.18 ns | sar_flow, fast corner |
| code_in hold after the rise of load | 0.30 ns | sar_flow, slow corner |
| load to trim and done | edge 2 after the load, 4 to 8 µs | tests/sar/run_tb.sh |
| spacing between two loads | 12 µs at least | from the edge table |

The setup and hold are taken at the SAR's pins from the routed block, with the flow's 5% derates and its clock uncertainty (0.2 ns for setup, 0.05 ns for hold) included. The other corner needs less (setup 0.16 ns at slow, hold 0.15 ns at fast). The run is the sar_flow bench below. A load that rises within the recovery time of the flag's clear releasing (load_applied falling at edge 3, or busy at edge 11) may or may not be kept, but the code register takes code_in in either case.

## Power-down

While pd is high, the capture flop and the pending flag are held clear, so strobes and loads are ignored, and a strobe or load held high across the fall of pd does nothing, because only its edge counts. An idle SAR keeps its code and done through power-down. A trim in progress ends at the next rising edge with trim at 0, done low and busy low, so cmpclk rests high again. The comparator can still make one decision in the low phase before that edge.

| pd rises | Result |
|---|---|
| while idle | code and done kept |
| after a strobe or load, before its first synchroniser edge | the strobe or load is dropped, and the old code and done stay |
| after a strobe's first synchroniser edge | no search starts, and at edge 2 trim goes to 0 with done low |
| after a load's first synchroniser edge | the load is applied at edge 2 |
| during a trim, from edge 2 to edge 10 | at the next edge trim goes to 0, and done and busy are low |
| in the last period, from edge 10 to edge 11 | bit 0 is decided, busy and done are low at edge 11, and trim goes to 0 at edge 12 |

pd is used without a synchroniser, so that a trim ends at the next edge. Because pd is asynchronous, at any edge it steers either the code or finished, never both. A pd that rises inside the flops' window can then leave a mix of the two next states, but done is never set on a mixed code, and the following edges clear the mix (an idle SAR without done clears its code). This is why a pd in the last period only withholds done at edge 11, and the code is cleared one edge later. pd must stay high for at least two clock periods (8 µs) for the mix to clear.

## d_cosim wrapper

rtl/sar_cosim.sv has one input vector and one output vector, because vlnggen reorders separate ports.

| Vector | Bits, MSB first |
|---|---|
| din[15:0] | code_in[8:0], pd, load, dec, gain, cal, rst_n, clk |
| dout[11:0] | cmpclk, g32, done, trim[8:0] |

In an XSPICE instance the nodes of a vector are listed MSB first, so din[0] (clk) is the last node, for example `[c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d pd_d load_d dec_d gain_d cal_d rst_d clk_d]`.

## Build and benches

| Target | Command | Output |
|---|---|---|
| sar-lib | make sar-lib | build/sar/lib/sar_cosim.so |
| sar-tb | tests/sar/run_tb.sh | `failures = N` |
| sar-reset | tests/sar/run_reset.sh | `unknown_outputs = N` |

vlnggen names its library after the first source ending in .v and builds in the current folder. The make rule copies both sources into build/sar/lib under that suffix and runs `ngspice vlnggen sar_cosim.v sar.v` there. Verilator options cannot be passed on that command line, because ngspice takes them as its own options (`--top-module` was rejected), so the top is found by Verilator itself.

The Verilator testbench (tests/sar/sar_tb.sv) models the stage output as offset - signed code in LSB (sign 1 counts positive) and a comparator with its own offset, evaluated on the falling edge of cmpclk and held. It checks the code against the expected search result, done at edge 11, exactly nine comparator decisions, g32 against busy, cmpclk high whenever idle, and done low from the strobe until the new code. Offsets run over both signs, the range ends and beyond (up to 1000 LSB), with comparator offsets of 0 and 5.35 LSB of either sign. Offsets are kept off integer totals so that no decision is a tie. Other cases are a 100 ns strobe at eight clock phases, the code held after done, the gain pin at 8 and toggling during a trim, a strobe held past done, a strobe while busy, a second calibration with a changed offset, and a reset in the middle of a trim.

The load cases check that the code becomes trim at edge 2 and not at edge 1, that done falls at the load and rises once at edge 2, that no comparator decision and no busy occur, and that the code stays afterwards. They run a load at the eight clock phases and at gain 8, loads of +255 (9'h1FF), -255 (9'h0FF) and both zeros (9'h100 and 9'h000), code_in changed 1 ns after the load edge (also with load held high past edge 2), a second load three periods after one just after an edge, a load during a trim and in its last period, a load and a strobe in the same clock period in three orders, and reset with a load before, during and after it. The power-down cases run a strobe and a load while pd is high, both held across the fall of pd, pd rising at each point of the table above (at both clock phases during a trim), and the code kept through pd after a trim and after a load. The Icarus test (tests/sar/sar_reset.sv) asserts reset with the clock running, with load, pd and code_in low, and counts output bits that are x or z during and after reset.

## d_cosim deck

benches/blocks/sar_cosim.sp runs the compiled SAR through adc_bridge and dac_bridge, with code_in, pd and load tied low and the level shift's pd input low, with kit sg13g2_buf_1 cells at transistor level between the bridges and the level shift, and the clock through a kit buffer. The decision comes from an ideal comparator stand-in driven by the level-shifted code, for this block bench only.

d_cosim opens its library when the transient starts, with dlopen on the path as given, so a relative path is taken from the current folder. A model card naming `$ROOT/build/sar/lib/sar_cosim.so` was tried and fails, because ngspice passes the string to dlopen unexpanded. The control language does expand environment variables: `cd $ROOT` followed by `run` in the .control section works, with the model card naming `build/sar/lib/sar_cosim.so`. This was run from a sign-off run folder and from a folder under /tmp with ROOT set. Without ROOT, ngspice reports `ROOT: no such variable` and the library fails to load. Note that anything the control section writes after the `cd` lands in the project root, so the deck writes no files.

## Results

| Figure | Value | Run |
|---|---|---|
| failures | 0 of 2363 checks | tests/sar/run_tb.sh, also `signoff sim signoff/agatrim.toml sar_tb` |
| unknown_outputs | 0 | tests/sar/run_reset.sh, also `signoff sim signoff/agatrim.toml sar_reset` |
| cycles, cal to done | 10.95 | sar_cosim.sp with the 16-bit din, `signoff sim` at tt and ss_cold (--schematic) |
| code at offset_lsb = -37.4 | sign 0, magnitude 37 | same runs |
| code at offset_lsb = +200.3 | sign 1, magnitude 200 | sar_cosim.sp copy run from /tmp |
| CPU, whole deck | 0.62 s per simulated us | sar_cosim.sp with the 16-bit din, tt, 60 us in 37 s |
| CPU, d_cosim and its output bridges | 0.7 ms per simulated us | bridges and d_cosim with ideal sources, 6000 us, with and without the d_cosim |

The cost of the co-simulation is negligible. The deck's time goes into the 12 kit buffers and the level shift at a 10 ns step.

## OpenROAD flow

flow/run.sh takes rtl/sar.sv through the stock OpenROAD-flow-scripts of the kit's platform (sg13g2_stdcell, config flow/config.mk, constraints flow/sar.sdc) into $SIGNOFF_DIR or build/flow (`make flow`). Synthesis reads the SystemVerilog with read_slang. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, the tree is built with clusters of 8, and timing is repaired after the tree against the SDC read again with propagated clocks. The script then opens 6_final.odb with one Liberty at a time and the flow's 6_final.spef, applies a 5% derate (early 0.95, late 1.05), and prints the worst slacks and the detailed router's violation count from the route metrics. Bench `sar_flow` runs it for rows sar_setup, sar_hold and sar_route.

| Constraint | Value | Reason |
|---|---|---|
| clk | 4000 ns, 2 ns edges from sg13g2_buf_1 | the 250 kHz clock |
| cal | own clock, 4000 ns | the capture flop's clock. Its D is tied high, so the period bounds no path |
| load | own clock, 4000 ns | the clock of the pending flag and the code register. The period only places the setup check of code_in |
| code_in[8:0] | input delay on load, 3990 ns max and 10 ns min | a 10 ns window either side of the load edge (code_in_window), from which the flow derives the setup and hold |
| cmpclk | generated, combinational from clk, on the output port | the comparator's clock, the reference of dec and of the code |
| dec | input delay 5 to 55 ns after the fall of cmpclk | up shifter 50 ns, a 1 LSB decision 4 ns, down shifter 1 ns |
| trim[8:0], g32 | output delay 1550 ns before the next fall of cmpclk | up shifters and the trim path's settling before the decision |
| done | output delay 2000 ns on clk | read by the chip's logic on clk |
| cal to clk and back | max delay 4000 ns, no hold check | a longer path adds a cycle to the strobe-to-done count |
| load to clk and back | max delay 4000 ns, no hold check | as for cal. The code register to trim also fits, because the code is taken at edge 2, more than a period after the load |
| uncertainty | 0.2 ns setup, 0.05 ns hold | |

Paths left untimed, each with its reason in the SDC: rst_n (every register on clk has its reset value at D when it releases), gain (changes only while no trim runs), pd (asynchronous, see Power-down), cal and load to done (done falls straight from the capture flop or the pending flag) and the enable into the cmpclk gate (only compare_enable rising while clk is low makes an edge, the intended first fall).

flow/run.sh also prints code_in_window less the worst code_in slack at each corner, as the setup (code_in_setup_ns) and hold (code_in_hold_ns) that code_in needs at the pins, and fails if no code_in path is timed.

| Figure | Slow | Fast | Run |
|---|---|---|---|
| setup slack (ns) | 9.836 | 9.820 | `NUM_CORES=1 signoff sim signoff/agatrim.toml sar_flow`, seed 1, on 3ce9c28 with the load and pd ports |
| setup slack of the trim path (ns) | 449.25 | 449.57 | same run, path group cmpclk |
| hold slack (ns) | 0.419 | 0.143 | same run |
| router violations | 0 | | same run |
| code_in setup (ns) | 0.164 | 0.180 | same run |
| code_in hold (ns) | 0.302 | 0.153 | same run |
| core area | 6477 µm² | | same run, 153 cells after synthesis |

The worst setup slack is now the code_in window of 10 ns less the setup that code_in needs. The trim path keeps its margin against the 1550 ns budget. The hold slack is the flow's own repair against a margin of 0.1 ns. The same flow before the load and pd ports, run from a copy of 3ce9c28 with NUM_CORES=1, gave 449.3329 ns, 0.1395 ns and 0 violations on a core of 3745 µm².

The capture flop's clear (~rst_n | busy | pd) and done share a race at the edge that starts a search: done must see finished fall before capture clears. The pending flag's clear, which also contains busy, shares it when a load and a strobe start the trim together. With OpenSTA's preset and clear arcs enabled on the database of the run above (SDC derates included), the path from busy through the capture flop to done is 0.37 ns longer than the one from finished at fast and 0.90 ns longer at slow, and the one through the pending flag 0.43 ns and 1.03 ns longer, so done does not glitch. OpenSTA does not time clear arcs by default, so no row guards this margin.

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
| the testbench with the load and pd cases did not compile (`__Vfork_40__sync` was not declared) | Verilator 5.046 splits the long initial block into functions and loses a fork's join state across the split | `--output-split-cfuncs 0` in run_tb.sh |
| a pd case counted one comparator decision after pd rose in the high phase of clk | the first cut cleared compare_enable with pd at the falling edge, but clk falls before the enable does, so cmpclk made a low pulse as short as the flop's clock-to-output delay | compare_enable copies busy as before, and pd acts on busy at the next rising edge, so one full decision may follow pd |
| tests/faults/sar_unsigned_keep.patch no longer applied | the first cut of pd changed `finished <= 1'b1` at the last step, a line of that patch's context | pd withholds done by a separate assignment at the end of the step |
| sar_cosim.sp stopped with 'Too few parameters for subcircuit type "level_shift"' | the level shift gained the pd shifter (input pd, outputs pdh and pdhb) | the deck passes pd low and loads pdh and pdhb with 70 fF like the other outputs |
