# Level shift

The level shift (cells/level_shift.sp) moves the SAR outputs from dvdd to AVDD and the comparator decision back down. It is the only cell with sg13_lv devices, which are placed only where no node exceeds dvdd.

## Ports

| Port | Level | Function |
|---|---|---|
| code8 to code0, g32, cmpclk | dvdd in | SAR outputs |
| pd | dvdd in | power-down pin of the stage |
| ext_ref | dvdd in | shared-reference pin of the stage |
| b7 to b0, bb7 to bb0 | AVDD out | idac switch drives, true and complement |
| sgn, sgnb | AVDD out | driver polarity switches |
| g32h, g32hb | AVDD out | tap switch select |
| clk, clkb | AVDD out | comparator clock |
| pdh, pdhb | AVDD out | power-down to the converter, idac, op-amp and comparator, pdh high in power-down |
| exth, exthb | AVDD out | external reference to the converter, exth high with ext_ref high |
| q, qb | AVDD in | comparator SR latch |
| dec | dvdd out | decision to the SAR |
| dvdd, avdd, avss | supply | |

## Up shifter

Each of the thirteen up shifters (level_shift_up) is a cross-coupled hv PMOS pair pulled down by two hv NMOS devices. An lv inverter on dvdd makes the complement drive. The hv NMOS sees only dvdd on its gate, which is 1.08 V against a threshold near 0.8 V at ss and -40 C, so it is wide (8 um, two fingers), and the PMOS pair is weak (0.5/1 um) so that the pull-down wins. Two hv inverters buffer the latch nodes into the outputs, sized for 50 fF of switch or clock gate plus wire. out follows the input and outb is its complement. Once the latch has switched, no path conducts.

The twelfth, XUP, carries the power-down pin. Like the code and gain shifters it powers up with its output low when DVDD is absent, so a late DVDD never holds the stage down. Once DVDD has been present, its latch holds the last state when DVDD is lost, so a stage powered down before a DVDD loss stays down until DVDD returns and the pin is low again (the wake bench's dvdd_loss case, doc/notes/stage.md).

The thirteenth, XUX, carries ext_ref and powers up low in the same way, so a late DVDD leaves every stage of a cascade on its own reference. exth and exthb go to the converter only.

## Down shifter

The down shifter (level_shift_down) is a cross-coupled lv PMOS pair on dvdd pulled down by two hv NMOS devices whose gates take q and qb at AVDD levels. The latch nodes never exceed dvdd, so lv PMOS devices are safe there, and the thick-oxide gates take the full AVDD swing. An lv inverter drives dec, which is 1 when q is 1.

## Results

benches/blocks/level_shift_delay.sp drives code0 and q/qb with 2 ns edges through 200 ohm, loads b0 and bb0 with 70 fF and dec with 10 fF, and reports the worst 50 % to 50 % delay of both up shifter outputs and of the down shifter, and the supply currents averaged over 300 ns in each state. It was run at every corner with tools/spice.py, a runner since replaced by `signoff sim`. The ss, -40 C row with AVDD at 3.6 V and dvdd at 1.08 V (the strongest latch against the weakest pull-down) was run once from a copy of the ss_cold run deck with vdd changed.

| Corner | up_delay_ns | down_delay_ns | static_avdd_na | static_dvdd_na |
|---|---|---|---|---|
| tt | 1.70 | 0.77 | 0.025 | 0.36 |
| ss_cold | 2.00 | 0.78 | 0.0002 | 0.028 |
| ss_hot | 2.56 | 0.91 | 1.7 | 1.3 |
| ff_cold | 1.15 | 0.73 | 0.088 | 0.65 |
| ff_hot | 1.74 | 0.70 | 21 | 54 |
| ss, -40 C, AVDD 3.6 V, dvdd 1.08 V | 1.87 | 0.88 | 0.0002 | 0.028 |

The specification's limit is 50 ns at dvdd = 1.08 V and ss_cold. The static currents are leakage of the whole cell. The down shifter's rising delay is negative, because dec switches before q reaches half of AVDD, so the falling delay sets the figure.

## Design failures met

| What failed | Cause | Fix |
|---|---|---|
| measures in .control rejected `val={dvdd/2}` | deck parameters are not vectors in the control language | measures moved to .meas lines in the netlist |
| the corner's dvdd was at risk of being overridden | the old runner (tools/spice.py, since removed) dropped a `.param vdd` line but not a separate `.param dvdd` line | vdd and dvdd set on one `.param vdd=3.3 dvdd=1.2` line |

## Many up shifters on one edge

Stage decks stop with 'Timestep too small ... trouble with node "avdd"' when many up shifters switch together. benches/blocks/level_shift_burst.sp is the range bench with the gain, the sign and the magnitude switching on one edge at 18 µs, so ten up shifters fall together. benches/blocks/level_shift_powerup.sp holds the SAR at code 0 and ramps AVDD over 20 µs and dvdd from 10 to 30 µs into the idac and the range mirror.

The power-up case is a circuit effect. With AVDD up and dvdd still low, both pull-downs of every up shifter are off and the PMOS pair alone holds no state. The latch nodes are set by capacitive division and leakage, and one of them sits near mid-rail for microseconds, so both output inverters conduct. In that state b and bb are both low, so every idac leg drain floats and the ladder current pulls it below ground. When dvdd reaches about 0.6 V, every shifter resolves at once.

| Figure, power-up deck | ff_cold | tt |
|---|---|---|
| peak AVDD current while dvdd is low (µA) | 4184 | 2288 |
| lowest idac leg drain d7 (V) | -0.40 | -0.40 |

A latch with one PMOS twice as wide as the other and a 54 fF cap_cmim from reset to avss powers up in the code-0 state (b low, bb high) before dvdd arrives. In the power-up deck at ff_cold this cut the peak AVDD current to 25 µA and kept d7 above 1.30 V, and the stage start-up bench with a 50 ns step then ran at tt, ss_cold and ff_cold. The up delay at ss_cold rose from 2.0 to 4.4 ns. This latch was not kept, because the range bench then stopped at its 10 µs edge (eight shifters rising) at tt and ss_cold.

The edge case is a numerical trap, not a circuit fault. Run with a 0.5 ns step limit across the edge, the waveforms are clean at ss_cold. AVDD dips less than 4 mV through its 1 Ω, the supply current peaks at 3.9 mA, every latch resolves within 2 ns, and no node leaves the rails by more than 0.27 V (the latch nodes, kicked by the gate-drain overlap of the 8 µm pull-downs). The stop has these signatures:

- It comes from a quiet point about 7 ns after the input edge starts, before any buffer output has moved. The step that fails is the first one to span the kit buffers' switching.
- After the stop, `show all` reports NaN for every device current, so a Newton iterate has produced NaN and every retry starts from it. Smaller steps cannot recover, which is why the step runs down to 1e-20.
- The reported node is only the first one in the list. With AVDD ideal, the same stop names inp.
- KLU and Sparse stop at the same time, and itl4=200 or pivrel=0.1 changes nothing.
- It moves or disappears with changes that have no physical bearing on the edge. Examples are removing the driver or the op-amp, a 200 fF load on iout, or the comparator clock's resting level. With reltol=1e-4 it moves to the rising edge at 10 µs.

A tighter step limit avoids it in some decks but not in all. The start-up bench runs at 5 ns, and the burst deck ran at tt and ss_cold with a 2 ns limit but still stopped at ff_cold. The NaN was traced to the kit's PSP103 junction current at megavolt Newton iterates (Stage benches, section "The nan stop"), an effect of the model and the simulator, so no change to the cell is claimed as a fix. The trim bench met the same stop under mismatch (sample 8 at ff_cold, 3.5 ns after a code edge); it now runs at reltol=5e-4, and doc/notes/stage.md lists the attempts, one of which (reltol=3e-4) moved the nan into the operating point of another sample. The failing run printed OSDI warnings (rppd voltages beyond the model's vmax) beside the stop message, and the runs that finished printed none; they show that the iterate had left the rails, and do not show where the NaN starts.
