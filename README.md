# Agatrim

Agatrim is a fully differential resistive gain stage for the front end of a sensor chip, on IHP SG13G2. It amplifies by 8 or 32 and trims its own output offset with a 9-bit sign-and-magnitude SAR. The trim current is injected into the midpoints of the split input resistors, so the gain does not depend on the code, and the input-referred trim range is a ratio of matched resistors (VREF over a resistor R_VI in the same array). It runs from 3.0 to 3.6 V between -40 and 125 C, with a 1.2 V logic supply and a 250 kHz clock.

```
            vref 1.2 V
                |
          +-----------+ iref  +------+ iout  +--------+ iin  +--------+
          | converter |<------| idac |------>| mirror |----->| driver |
          +-----------+       +------+       | 10 : 1 |      +--------+
             | rvi               ^ b, bb     +--------+     injp |  | injn
  inp --[R1A]-+-[R1B]-T1-[Ra]-T2-|---[Rb]-----------------------|--+-- outn
  inn --[R1A]-+-[R1B]-T1-[Ra]-T2-|---[Rb]-----------------------+  |   outp
              network   T1/T2 tap select  +-------+                  |
                        to opamp inputs ->| opamp |-> outp, outn ----+--> comparator
                                          +-------+                          | q
  clk, cal, rst_n, gain (1.2 V) --> sar <--> level_shift <-------------------+
                                    trim[8:0], done     (code, g32, cmpclk up; dec down)
```

## Results

RESULTS_TABLE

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

A trim runs at gain 32 whatever the gain pin says. With the upstream stage connected at zero signal, cal is strobed, and done rises at the eleventh rising clock edge after the strobe. The code is then held until the next strobe or reset. Sign bit 0 sources current into the inp string's injection node, which moves outp - outn up. One LSB is 55 µV at the input, so full code is ±14.06 mV input-referred.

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
| `make` | builds the SAR library and runs one trim at tt, printing offset before and after, the code, the cycles and the other trim figures (about 80 s on one core) |
| `make test` | builds everything, runs pytest, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `python3 tools/spice.py DECK [CORNER]` | runs one deck at one corner outside sign-off, while designing |
| `signoff sim signoff/agatrim.toml BENCH --corner tt` | runs one bench under sign-off's own set-up |

CI (`.ci/run`) installs what is missing and calls `make test`.
