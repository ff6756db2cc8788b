* up shifter, 1.2 V in, true and complement at avdd out; with dvdd absent it powers up with out low
.subckt level_shift_up in out outb dvdd avdd avss
* local complement
XMPI inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u      $ balances the input inverter edges
XMNI inb in avss avss sg13_lv_nmos w=0.5u l=0.13u    $ minimum width is enough for one gate
* latch
XMN1 set in avss avss sg13_hv_nmos w=8u l=0.45u ng=2    $ 1.08 v gate against 0.8 v threshold cold, so wide
XMN2 reset inb avss avss sg13_hv_nmos w=8u l=0.45u ng=2 $ same as xmn1
XMP1 set reset avdd avdd sg13_hv_pmos w=1u l=1u      $ twice xmp2, so set wins the race as avdd rises without dvdd
XMP2 reset set avdd avdd sg13_hv_pmos w=0.5u l=1u    $ long so the input device wins at ss cold
XCR reset avss cap_cmim w=6u l=6u                    $ about 54 ff holds reset low while avdd ramps, so out powers up low
XMK1 set reset avss avss sg13_hv_nmos w=0.5u l=2u    $ weak keepers hold the low node at avss with dvdd absent
XMK2 reset set avss avss sg13_hv_nmos w=0.5u l=2u    $ same as xmk1, else it floats near threshold and the inverters conduct
* output inverters
XMPO out set avdd avdd sg13_hv_pmos w=4u l=0.4u      $ drives 50 ff plus wire in a few ns
XMNO out set avss avss sg13_hv_nmos w=2u l=0.45u     $ same
XMPB outb reset avdd avdd sg13_hv_pmos w=4u l=0.4u   $ same
XMNB outb reset avss avss sg13_hv_nmos w=2u l=0.45u  $ same
.ends level_shift_up

* down shifter, avdd levels in, dvdd out
.subckt level_shift_down q qb dec dvdd avss
* thick oxide pull-downs take the avdd gate swing, the latch runs from dvdd
XMN1 keep q avss avss sg13_hv_nmos w=1u l=0.45u      $ full avdd gate drive, so small
XMN2 keepb qb avss avss sg13_hv_nmos w=1u l=0.45u    $ same as xmn1
XMP1 keep keepb dvdd dvdd sg13_lv_pmos w=0.3u l=0.5u $ long so the pull-down wins
XMP2 keepb keep dvdd dvdd sg13_lv_pmos w=0.3u l=0.5u $ same as xmp1
* output inverter
XMPO dec keep dvdd dvdd sg13_lv_pmos w=1u l=0.13u    $ drives a standard cell input and wire
XMNO dec keep avss avss sg13_lv_nmos w=0.5u l=0.13u  $ same
.ends level_shift_down

.subckt level_shift code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk pd ext_ref dec
+ b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 sgn sgnb g32h g32hb clk clkb pdh pdhb exth exthb q qb
+ dvdd avdd avss

* code
XU7 code7 b7 bb7 dvdd avdd avss level_shift_up
XU6 code6 b6 bb6 dvdd avdd avss level_shift_up
XU5 code5 b5 bb5 dvdd avdd avss level_shift_up
XU4 code4 b4 bb4 dvdd avdd avss level_shift_up
XU3 code3 b3 bb3 dvdd avdd avss level_shift_up
XU2 code2 b2 bb2 dvdd avdd avss level_shift_up
XU1 code1 b1 bb1 dvdd avdd avss level_shift_up
XU0 code0 b0 bb0 dvdd avdd avss level_shift_up
XU8 code8 sgn sgnb dvdd avdd avss level_shift_up

* gain tap and comparator clock
XUG g32 g32h g32hb dvdd avdd avss level_shift_up
XPK cmpclkb cmpclk dvdd dvdd sg13_lv_pmos w=1u l=0.13u
XNK cmpclkb cmpclk avss avss sg13_lv_nmos w=0.5u l=0.13u
XUC cmpclkb clkb clk dvdd avdd avss level_shift_up $ inverted in and out, so clk powers up high and the comparator rests in reset

* power-down
XUP pd pdh pdhb dvdd avdd avss level_shift_up $ powers up low, so a late dvdd never holds the stage down

* shared reference
XUX ext_ref exth exthb dvdd avdd avss level_shift_up $ powers up low, so a late dvdd leaves the stage on its own reference

* decision
XD q qb dec dvdd avss level_shift_down
.ends level_shift
