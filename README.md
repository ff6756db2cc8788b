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
  clk, cal, rst_n, gain (1.2 V) --> sar <--> level_shift <-------------------+
                                    trim[8:0], done     (code, g32, cmpclk up; dec down)
```

Cells marked * are drawn (layout/opamp.py, layout/network.py with R_VI, layout/driver.py) and every stage bench simulates their extracted netlists. The other cells are simulated as schematics.

| Drawn cell | Layout |
|---|---|
| opamp | ![opamp](layout/opamp.png) |
| network | ![network](layout/network.png) |
| driver | ![driver](layout/driver.png) |

## Results

The table is the spec table of `signoff run signoff/agatrim.toml` in the CI run on a clean clone of commit 8a7ed48 (2026-12-25, verdict SIGNOFF OPEN); the same run on a clean clone of commit 01e71be gave the same table. Every analog figure comes from the schematic: the SPICE netlists of the cells, with no layout drawn or extracted. The SAR rows come from the Verilator bench and the Icarus reset test. The two noise rows are stretch rows and are missed. The model and SAR flow rows are not built yet and stand in signoff/pending, with the open items listed there.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual output offset after trim, gain 32, typical | at most 20 | 0.14708 | mV | tt | 0.14708 | 0.14708 | met on the schematic |
| Residual output offset after trim, gain 32, upstream offset of either sign | at most 20 | 1.4921 | mV | ff_cold up_mv=-4 | 0.14708 | 1.4921 | met on the schematic |
| Residual output offset after trim, gain 32, under mismatch | at most 20 | 6.9605 | mV | ss_hot sample 2 | 0.08192 | 6.9605 | met on the schematic |
| Output offset before trim, gain 32 (reported) | no limit | 127.65 | mV | tt | 127.63 | 127.68 | measured on the schematic (stretch) |
| Clock cycles from calibrate strobe to a settled 9-bit code | at most 12 | 10.988 | cycles | tt | 10.988 | 10.988 | met on the schematic |
| Closed-loop gain, gain pin at 32 | at least 31.36, at most 32.64 | 31.907 | V/V | ff_cold | 31.907 | 31.92 | met on the schematic |
| Closed-loop gain, gain pin at 8 | at least 7.84, at most 8.16 | 7.9937 | V/V | ff_cold | 7.9937 | 7.9947 | met on the schematic |
| Power at 3.3 V and 27 C, holding a code | at most 5 | 1.8809 | mW | tt | 1.8809 | 1.8809 | met on the schematic |
| Supply rejection at 1 MHz, gain 32, after trim, input-referred by the closed-loop gain at 1 MHz | at least 36 | 58.391 | dB | tt sample 2 | 58.391 | 59.248 | met on the schematic |
| Input-referred cancellation range at full positive code | at least 13.3, at most 14.7 | 14.198 | mV | ff_cold | 14.063 | 14.198 | met on the schematic |
| Input-referred cancellation range at full negative code (magnitude) | at least 13.3, at most 14.7 | 14.198 | mV | ff_cold | 14.064 | 14.198 | met on the schematic |
| Phase margin of the differential loop, gain 8, next-stage load, bias from a ramped supply | at least 55 | 70.799 | deg | ff_cold | 70.799 | 79.581 | met on the schematic |
| Phase margin of the common-mode loop, gain 8, next-stage load, bias from a ramped supply | at least 55 | 80.801 | deg | ff_cold | 80.801 | 83.026 | met on the schematic |
| Phase margin of the voltage-to-current converter loop, bias from a ramped supply | at least 55 | 85.319 | deg | ff_cold | 85.319 | 86.935 | met on the schematic |
| Converter regulation error after a supply ramp | at most 5 | 1.699 | mV | ff_cold | 0.466 | 1.699 | met on the schematic |
| Output common-mode error after a supply ramp | at most 50 | 42.45 | mV | ss_cold | 2.8715 | 42.45 | met on the schematic |
| THD at 10 kHz, 4 Vpp differential output, gain 8, 3.0 V | at most -60 | -93.221 | dBc | ss_hot vdd=3.0 | -98.378 | -93.221 | met on the schematic |
| Closed-loop -3 dB bandwidth, gain 32 | at least 500 | 1058.1 | kHz | ss_hot | 1058.1 | 2378.7 | met on the schematic |
| Input-referred noise at 10 kHz, gain 32 (.noise) | at most 40 | 46.794 | nV/rtHz | ss_hot | 30.114 | 46.794 | missed on the schematic (stretch) |
| Noise rise at full code over code zero, 10 kHz, gain 32 (.noise) | at most 0.5 | 0.97705 | dB | ff_cold | 0.54261 | 0.97705 | missed on the schematic (stretch) |
| Model against transistors, cancellation range at full code | at most 3 |  | % |  |  |  | not measured |
| SAR self-checking bench around the stage model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR reset test in Icarus, unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR routed in sg13g2_stdcell, worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SAR routed in sg13g2_stdcell, worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SAR routed in sg13g2_stdcell, router violations | at most 0 |  |  |  |  |  | not measured |
| Input-referred cancellation range at full positive code, gain 8 | at least 13.3, at most 14.7 | 14.194 | mV | ff_cold | 14.052 | 14.194 | met on the schematic |
| Input-referred cancellation range at full negative code, gain 8 (magnitude) | at least 13.3, at most 14.7 | 14.215 | mV | ff_cold | 14.113 | 14.215 | met on the schematic |
| Operating point of the loop-gain runs against the state reached by the supply ramp, largest node difference | at most 10 | 0.31002 | mV | ff_cold | 0.11241 | 0.31002 | met on the schematic |
| SAR bench, second calibration: done low from the strobe to the new code, and the new code right | at most 0 | 0 |  | tt | 0 | 0 | met |

## Using the stage

| Pin | Level | Function |
|---|---|---|
| inp, inn | AVDD/2 common mode | differential input, from a stage with up to ±4 mV of offset |
| outp, outn | AVDD/2 common mode | outp - outn = +G (inp - inn), G = 8 or 32 |
| vref | 1.2 V | reference for the trim range |
| clk | 1.2 V logic | 250 kHz |
| rst_n | 1.2 V logic | asynchronous reset, active low |
| cal | 1.2 V logic | a rising edge starts a trim, any width |
| gain | 1.2 V logic | 1 selects 32, 0 selects 8, applied while no trim runs |
| trim[8:0] | 1.2 V logic | code, bit 8 is the sign |
| done | 1.2 V logic | low from the strobe until the new code is ready |
| avdd, dvdd, avss | supplies | 3.0 to 3.6 V, 1.2 V, ground |

A trim runs at gain 32 whatever the gain pin says. With the upstream stage connected at zero signal, cal is strobed, and done rises at the eleventh rising clock edge after the strobe. The code is then held until the next strobe or reset. Sign bit 0 sources current into the inp string's injection node, which moves outp - outn up. One LSB is about 55 µV at the input: at full code the range bench measured ±14.06 to ±14.20 mV input-referred at gain 32 over the corners (schematic, the CI run named under Results).

## Repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a cell, and the stage top agatrim.sp. cells/network.sp is typed out by cells/network_gen.py |
| rtl/ | the SAR (sar.sv) and its d_cosim wrapper (sar_cosim.sv) |
| benches/ | the stage benches (trim, range, ac, stability, startup, thd, noise), block benches in benches/blocks/, the THD script in benches/post/ |
| tests/ | pytest cases of the measurement scripts, the SAR's Verilator bench and Icarus reset test, planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and each block's notes with its design failures |

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of the specification on the benches here, at the corners of signoff/corners.limits.toml and with fixed-seed mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails stands in signoff/pending with its reason.

It also needs ngspice 45 with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and the IHP SG13G2 PDK under $PDK_ROOT.

| Command | What it does |
|---|---|
| `make` | builds the SAR library and runs one trim at tt through `signoff sim signoff/agatrim.toml trim --corner tt`, printing offset before and after, the code, the cycles and the other trim figures |
| `make test` | builds everything, runs pytest, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `signoff sim signoff/agatrim.toml BENCH --corner tt` | runs one bench under sign-off's own set-up while designing (`--at vdd=3.0` another supply, `--samples 16` mismatch) |
| `make crossings`, `make block-mismatch` | block benches at the crossing corners and under 16 mismatch samples at tt, outside CI (benches/blocks/blocks.toml) |

CI (`.ci/run`) installs what is missing and calls `make test`.
