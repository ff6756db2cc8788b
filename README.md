# Agatrim

Agatrim is a fully differential resistive gain stage for the front end of a sensor chip, on IHP SG13G2. It amplifies by 8 or 32 and trims its own output offset with a 9-bit sign-and-magnitude SAR. The trim current is injected into the midpoints of the split input resistors, so the gain does not depend on the code, and the input-referred trim range is a ratio of matched resistors (VREF over a resistor R_VI in the same array). It runs from 3.0 to 3.6 V between -40 and 125 C, with a 1.2 V logic supply and a 250 kHz clock.

```
            vref 1.2 V
                |
          +-----------+ iref  +------+ iout  +--------+ iin  +=========+
          | converter |<------| idac |------>| mirror |----->| driver* |
          +-----------+       +------+       | 10 : 1 |      +=========+
             | rvi               ^ b, bb     +--------+     injp |  | injn
  inp --[R1A]-+-[R1B]-T1-[Ra]-T2-|---[Rb]-----------------------|--+-- outn
  inn --[R1A]-+-[R1B]-T1-[Ra]-T2-|---[Rb]-----------------------+  |   outp
              network*  T1/T2 tap select  +========+                 |
                        to opamp inputs ->| opamp* |-> outp, outn ---+--> comparator
                                          +========+                         | q
  clk, cal, load, code_in, pd,
  rst_n, gain (1.2 V) ------------> sar <--> level_shift <-------------------+
                                    trim[8:0], done     (code, g32, cmpclk, pd, ext_ref up; dec down)
```

Cells marked * are drawn (layout/opamp.py, layout/network.py with R_VI, layout/driver.py) and every stage bench simulates their extracted netlists. The other cells are simulated as schematics. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, conditions, trim timing, power-up order, results and curves.

| Drawn cell | Layout |
|---|---|
| opamp | ![opamp](layout/opamp.png) |
| network | ![network](layout/network.png) |
| driver | ![driver](layout/driver.png) |

## Results

`.ci/run` on a clean clone of commit 18104a7 on 8 cores (2026-12-26, empty HOME) took 1788 s, of which 1510 s were spec runs and 169 s the four faults. Its verdict was SIGNOFF PASS agatrim, with 45 of 45 spec items and 4 of 4 faults passed, and signoff/opamp.toml, signoff/network.toml and signoff/driver.toml each ended in SIGNOFF PASS: zero errors in the kit's KLayout DRC, an LVS match, the cell's own row on its extracted netlist, and the planted faults caught. The same CI of the commit before it, 61929db, pinned to two cores (`taskset -c 0,1`), took 5927 s, 99 minutes, and failed on one trim that stopped in the simulator, which the comparator's strobe cap in 18104a7 mends (doc/notes/stage.md, section "Power-down and code load"). The main rows, typed out by `tools/results_table.py --short` from the spec table of the run of 18104a7:

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| Residual output offset after trim, gain 32, upstream offset of either sign | at most 20 | 1.5543 mV | ff_cold up_mv=-4 | stage, drawn core extracted |
| Residual output offset after trim, gain 32, under mismatch | at most 20 | 1.9964 mV | ss_cold sample 2 | stage, drawn core extracted |
| Closed-loop gain, gain pin at 32 | at least 31.36, at most 32.64 | 31.909 V/V | ff_cold | stage, drawn core extracted |
| Closed-loop gain, gain pin at 8 | at least 7.84, at most 8.16 | 7.9938 V/V | ff_cold | stage, drawn core extracted |
| Power at 3.3 V and 27 C, holding a code | at most 5 | 1.8019 mW | tt | stage, drawn core extracted |
| Input-referred cancellation range at full positive code | at least 13.3, at most 14.7 | 14.195 mV | ff_cold | stage, drawn core extracted |
| Input-referred cancellation range at full negative code (magnitude) | at least 13.3, at most 14.7 | 14.195 mV | ff_cold | stage, drawn core extracted |
| Phase margin of the differential loop, gain 8, next-stage load, bias from a ramped supply | at least 55 | 71.294 deg | ff_cold | stage, drawn core extracted |
| Phase margin of the common-mode loop, gain 8, next-stage load, bias from a ramped supply | at least 55 | 76.455 deg | ff_cold | stage, drawn core extracted |
| THD at 10 kHz, 4 Vpp differential output, gain 8, 3.0 V | at most -60 | -92.05 dBc | ss_hot vdd=3.0 | stage, drawn core extracted |
| Closed-loop -3 dB bandwidth, gain 32 | at least 500 | 1071.7 kHz | ss_hot | stage, drawn core extracted |
| Input-referred noise at 10 kHz, gain 32 (.noise) | at most 40 | 46.528 nV/rtHz | ss_hot | stage, drawn core extracted |
| Model against transistors, cancellation range at full code | at most 3 | 0.69837 % | ss_cold | model fed by block decks, drawn core extracted |
| SAR routed in sg13g2_stdcell, worst setup slack at the slow and fast corners, 5% derate | at least 0 | 9.8198 ns | tt | routed SAR |
| Residual output offset after trim, gain 32, under mismatch, noiseless transient (decision noise is carried by the model's residual record) | at most 5 | 1.9964 mV | ss_cold sample 2 | stage, drawn core extracted |
| AVDD current in power-down, code +255, gain 32 | at most 5 | 0.285 uA | ss_hot dvdd_loss=0 | stage, drawn core extracted |
| AVDD current in power-down at ff, 3.6 V and 125 C | at most 5 | 0.33502 uA | ff_cold temp=125 | stage, drawn core extracted |
| Output 50 to 55 us after power-down is released, against its value before, code +255, gain 32 | at most 0.88 | 0.0002078 mV | ss_hot dvdd_loss=0 | stage, drawn core extracted |
| Output offset after a reset and a load of the stored code, against the trimmed residual, gain 32 | at most 0.44 | 1.15e-05 mV | tt | stage, drawn core extracted |

Worst is the worst figure over the corners, mismatch samples and sweeps of the row, and Corner says where it fell. "stage, drawn core extracted" is the whole stage with the op-amp, network and driver extracted (capacitance only) and the other cells on their schematics. The input noise is a stretch row and is missed (46.5 against 40 nV/rtHz); the noise rise, the other stretch row, is met at 0.406 dB. The last five rows are the project's own: residual_margin, a quarter of the specification's 20 mV, met on the same 32 mismatch runs as residual_mismatch, and the rows of the power-down and code-load modes (pd_current, pd_current_hot, pd_wake and reload). The datasheet's section [Results](doc/datasheet.md#results) carries the full table of the same run, each row with what stands behind it. The items that stay open are in signoff/pending, which CI prints.

## Using the stage

| Pin | Level | Function |
|---|---|---|
| inp, inn | AVDD/2 common mode | differential input, from a stage with up to ±4 mV of offset |
| outp, outn | AVDD/2 common mode | outp - outn = +G (inp - inn), G = 8 or 32 |
| vref | 1.2 V | reference for the trim range |
| clk | 1.2 V logic | 250 kHz |
| rst_n | 1.2 V logic | asynchronous reset, active low |
| cal | 1.2 V logic | a rising edge starts a trim, any width |
| load | 1.2 V logic | a rising edge loads code_in, any width |
| code_in[8:0] | 1.2 V logic | code to load, bit 8 is the sign |
| pd | 1.2 V logic | 1 powers the stage down (AVDD current 0.285 µA at most over the corners in the CI run under Results), the code is kept |
| ext_ref | 1.2 V logic | 1 runs the stage from iref_in (a follower in a cascade), 0 from its own VREF |
| iref_in, iref_out | analog | a leader's iref_out drives one follower's iref_in; either may be left open when unused |
| gain | 1.2 V logic | 1 selects 32, 0 selects 8, applied while no trim runs |
| trim[8:0] | 1.2 V logic | code, bit 8 is the sign |
| done | 1.2 V logic | low from the strobe until the new code is ready |
| avdd, dvdd, avss | supplies | 3.0 to 3.6 V, 1.2 V, ground |

A trim runs at gain 32 whatever the gain pin says. With the upstream stage connected at zero signal, cal is strobed, and done rises at the eleventh rising clock edge after the strobe. The code is then held until the next strobe, load or reset. A code stored at test is restored by a load: code_in is taken at the rising edge of load and becomes the code at the second rising clock edge, without a trim. pd high powers the stage down and keeps the code, and the stage is back within 0.88 mV of its output before power-down at most about 8 µs after pd falls (datasheet, section Power-down). In a cascade every stage can trim against the first stage's Iref: each stage's iref_out feeds the next stage's iref_in, whose ext_ref is high, and stages that share a reference are powered down together (datasheet, section Shared reference). Sign bit 0 sources current into the inp string's injection node, which moves outp - outn up. One LSB is about 55 µV at the input: at full code the range bench measured ±14.06 to ±14.20 mV input-referred at gain 32 over the corners (drawn core extracted, the CI run named under Results).

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell, and the stage top agatrim.sp. cells/network.sp is typed out by cells/network_gen.py |
| rtl/ | the SAR (sar.sv) and its d_cosim wrapper (sar_cosim.sv) |
| benches/ | the stage benches (trim, range, ac, stability, startup, powerup, wake, reload, cascade_range, cascade_trim, thd, noise), block benches in benches/blocks/, the THD script in benches/post/, the stage's cells and drawn layouts (stage.toml) and the crossing corners (crossings.toml) that the configurations outside CI share, and robustness.toml for `make robustness` |
| layout/ | one klayout.db drawing script a drawn cell (opamp, network, driver) with its picture, picture.py that renders them, and rules.py, the project's own LU.b and wide-metal check |
| model/ | the stage model (agatrim.py), its command bench (bench.py) with the block decks in model/decks/, and the records too long for CI (records.py) |
| flow/ | the SAR's OpenROAD flow: run.sh, the flow configuration and the SDC |
| tools/ | kit_lvs.py, which runs the kit's own KLayout LVS on a drawn cell outside sign-off, plots.py, which generates the datasheet's curves in doc/plots/, and results_table.py, which types out a run's spec table with its Netlist column, or with --short the README's table of named rows |
| tests/ | pytest cases of the measurement scripts and of layout/rules.py, the SAR's Verilator bench and Icarus reset test, planted faults |
| signoff/ | the stage configuration (agatrim.toml), one configuration for each drawn cell, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, and each block's notes with its design failures (the model in doc/notes/model.md) |

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification on the benches here, at the corners of signoff/corners.limits.toml and with fixed-seed mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending with its reason.

It also needs ngspice 45 with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with numpy, scipy, pytest and the klayout module, and the IHP SG13G2 PDK under $PDK_ROOT. The model bench needs numpy alone, and the model records and their tests also need scipy. The plots of `make plots` and `make model-records` also need matplotlib.

| Command | What it does |
|---|---|
| `make` | builds the SAR library, draws the op-amp, network and driver into build/gds, and runs one trim at tt with the upstream stage at +4 mV on their extracted netlists (`signoff sim signoff/agatrim.toml trim --corner tt --samples 0 --at up_mv=4`), printing the offset before and after, the code, the cycles and the other trim figures |
| `make test` | builds the SAR library, draws every cell into build/gds, runs pytest, runs `signoff run` on every configuration in signoff/ (the model bench and the SAR flow included), and prints signoff/pending |
| `make layout`, `make pictures` | draws every cell of layout/ into build/gds, and renders layout/CELL.png from it |
| `make kit-lvs` | runs the kit's own KLayout LVS on every drawn cell, outside CI |
| `signoff sim signoff/agatrim.toml BENCH --corner tt` | runs one bench under sign-off's own set-up while designing (`--at vdd=3.0` another supply, `--samples 16` mismatch) |
| `make robustness` | the stage benches that ramp the supply (trim, stability, startup, powerup, wake, reload, thd, cascade_range, cascade_trim) under fresh mismatch seeds (ROBUSTNESS_SEEDS) at the coldest corners, outside CI; it counts the stopped runs per bench and seed, prints the worst figure of each row and writes build/robustness/record.txt (doc/notes/crossings.md) |
| `make crossings`, `make block-mismatch` | block benches at the crossing corners and under 16 mismatch samples at tt, outside CI (benches/blocks/blocks.toml) |
| `make model-records` | the model bench and the decision noise deck at tt and ss_hot (MODEL_CORNERS, MODEL_VIEW=--schematic for the schematic), then the model's transfer over 511 codes, the residual over 1,000 draws with decision noise and the noise against code, outside CI (doc/notes/model.md) |
| `make flow` | the SAR through the OpenROAD flow into build/flow, with its slack and router figures |
| `make plots` | the datasheet's curves in doc/plots/ from the trim, stability and THD benches |

CI (`.ci/run`) installs what is missing and calls `make test`.
