# Level shift

The level shift (cells/level_shift.sp) moves the SAR outputs from dvdd to AVDD and the comparator decision back down. It is the only cell with sg13_lv devices, which are placed only where no node exceeds dvdd.

## Ports

| Port | Level | Function |
|---|---|---|
| code8 to code0, g32, cmpclk | dvdd in | SAR outputs |
| b7 to b0, bb7 to bb0 | AVDD out | idac switch drives, true and complement |
| sgn, sgnb | AVDD out | driver polarity switches |
| g32h, g32hb | AVDD out | tap switch select |
| clk, clkb | AVDD out | comparator clock |
| q, qb | AVDD in | comparator SR latch |
| dec | dvdd out | decision to the SAR |
| dvdd, avdd, avss | supply | |

## Up shifter

Each of the eleven up shifters (level_shift_up) is a cross-coupled hv PMOS pair pulled down by two hv NMOS devices. An lv inverter on dvdd makes the complement drive. The hv NMOS sees only dvdd on its gate, which is 1.08 V against a threshold near 0.8 V at ss and -40 C, so it is wide (8 um, two fingers), and the PMOS pair is weak (0.5/1 um) so that the pull-down wins. Two hv inverters buffer the latch nodes into the outputs, sized for 50 fF of switch or clock gate plus wire. out follows the input and outb is its complement. Once the latch has switched, no path conducts.

## Down shifter

The down shifter (level_shift_down) is a cross-coupled lv PMOS pair on dvdd pulled down by two hv NMOS devices whose gates take q and qb at AVDD levels. The latch nodes never exceed dvdd, so lv PMOS devices are safe there, and the thick-oxide gates take the full AVDD swing. An lv inverter drives dec, which is 1 when q is 1.

## Results

benches/blocks/level_shift_delay.sp drives code0 and q/qb with 2 ns edges through 200 ohm, loads b0 and bb0 with 70 fF and dec with 10 fF, and reports the worst 50 % to 50 % delay of both up shifter outputs and of the down shifter, and the supply currents averaged over 300 ns in each state. It was run with tools/spice.py at every corner. The ss, -40 C row with AVDD at 3.6 V and dvdd at 1.08 V (the strongest latch against the weakest pull-down) was run once from a copy of the ss_cold run deck with vdd changed.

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
| the corner's dvdd was at risk of being overridden | tools/spice.py drops a `.param vdd` line but not a separate `.param dvdd` line | vdd and dvdd set on one `.param vdd=3.3 dvdd=1.2` line |
