# Agatrim datasheet

Agatrim is a fully differential resistive gain stage on IHP SG13G2 for the front end of a sensor chip. It amplifies by 8 or 32 and trims its own output offset with a 9-bit sign-and-magnitude SAR. The trim current is injected into the midpoints of the split input resistors, so the gain does not depend on the code. The input-referred trim range is set by VREF and by the ratio of matched resistors in one array, and process moves both together.

## Block diagram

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

Each side of the network is a string of one rppd unit Ru = 3 kΩ: R1A = 1 Ru, R1B = 2 Ru, Ra = 8 Ru and Rb = 88 Ru. The op-amp's inputs are switched to tap T1 for gain 32 and to tap T2 for gain 8. The converter makes Iref = VREF/R_VI with R_VI = 17 Ru in the same array. The 8-bit ladder passes n/256 of Iref to the 10 : 1 range mirror, and the driver sources that current into one injection node and sinks it from the other. The cells marked * are drawn and were simulated from their extracted layout.

## Pins

| Pin | Level | Function |
|---|---|---|
| inp, inn | AVDD/2 common mode | differential input, from a stage with up to ±4 mV of offset and 20 Ω per side |
| outp, outn | AVDD/2 common mode | outp - outn = +G (inp - inn), G = 8 or 32, into 3 Ru per side and 2 pF |
| vref | 1.2 V | reference of the trim range, a MOS gate input |
| clk | 1.2 V logic | 250 kHz |
| rst_n | 1.2 V logic | asynchronous reset, active low |
| cal | 1.2 V logic | a rising edge starts a trim, any width |
| load | 1.2 V logic | a rising edge loads code_in, any width |
| code_in[8:0] | 1.2 V logic | code to load, bit 8 is the sign, taken at the rising edge of load |
| pd | 1.2 V logic | 1 powers the stage down, 0 runs it |
| ext_ref | 1.2 V logic | 1 runs the stage from iref_in, 0 from its own VREF and R_VI |
| iref_out | sink into a follower's iref_in | Iref for one following stage (23.5 µA at tt), may be left open |
| iref_in | 1.8 to 2.6 V | a leading stage's iref_out, taken with ext_ref high, may be left open when ext_ref is low |
| gain | 1.2 V logic | 1 selects 32, 0 selects 8 |
| trim[8:0] | 1.2 V logic | trim code, bit 8 is the sign |
| done | 1.2 V logic | high while the code is valid |
| avdd | 3.0 to 3.6 V | analog supply |
| dvdd | 1.08 to 1.32 V | logic supply |
| avss | 0 V | ground |

## Conditions

Every figure holds from -40 to 125 C, at AVDD from 3.0 to 3.6 V and DVDD from 1.08 to 1.32 V. The corners are typical (tt, 3.3 V, 27 C), slow hot (ss, 3.0 V, 125 C), slow cold (ss, 3.0 V, -40 C) and fast cold (ff, 3.6 V, -40 C), with the kit's worst-case resistors and capacitors at the slow corners and its best case at the fast one. The upstream stage is a differential source of 20 Ω per side at AVDD/2, the load is 3 Ru of rppd per side to AVDD/2 with 2 pF, and the clock comes from a kit buffer with 2 ns edges. Mismatch rows use the kit's mismatch models with fixed seeds at the four corners.

## Trim operation

A trim starts at the rising edge of cal and always runs at gain 32, whatever the gain pin says, because the comparator's offset is then divided by 32 at the input. The stage must see the upstream stage at zero signal while it runs.

| Rising clock edge after cal | Action |
|---|---|
| 1 | strobe synchronised |
| 2 | code cleared, done low, gain 32 forced, comparator clock started |
| 3 | sign taken from the decision at code 0, bit 7 tried |
| 4 to 10 | each tried bit kept while the decision still equals the sign, the next bit tried |
| 11 | bit 0 decided, done high, the gain pin applies again |

The code changes on a rising edge and the comparator decides on the falling edge 2 µs later, so the trim path and the stage settle within half a period. done falls as soon as a strobe is captured and rises at the eleventh rising edge, 40 to 44 µs after the strobe. A strobe during a trim is ignored. The code is held until the next strobe or reset.

Sign bit 0 sources current into the inp string's injection node, which moves outp - outn up. The input-referred shift is 55.4 µV for each LSB, and full code moves the input by about ±14.1 mV. The comparator rests in its storage phase with its latch reset while no trim runs, so it adds no kickback in normal operation.

### Code load

A code found at test can be stored (in the chip's OTP or by its host) and restored at every power-up without a trim, because the upstream stage need not be at zero signal for a load. code_in is taken at the rising edge of load, whatever width the strobe has and whatever code_in does afterwards. At the second rising clock edge after the load the code becomes trim and done rises. The comparator does not run and the gain pin applies throughout. done is low from the load edge until then.

| Parameter | Value |
|---|---|
| code_in setup before the rising edge of load | 0.18 ns at the SAR's pins |
| code_in hold after the rising edge of load | 0.30 ns at the SAR's pins |
| load to trim and done | the second rising clock edge, 4 to 8 µs |
| spacing of two loads | at least 12 µs |

The setup and hold are those of the routed SAR at its slow and fast library corners with a 5% derate and the flow's clock uncertainty (sar_flow, doc/notes/sar.md). A load during a trim is ignored, a load and a cal strobe seen at the same clock edge run the trim, and reset clears the code. A second load less than three clock periods after the first can be lost or mixed with it.

The reload bench (benches/reload.sp) runs a trim at tt with the upstream stage at +4 mV, writes trim[8:0] into nine XSPICE flip-flops that stand for the OTP, resets the SAR (the output returns to 130 mV), and loads the stored code. The output then came back to within 1.1e-5 mV of the trimmed residual (0.18953 mV at code -72), against the row's 0.44 mV (0.25 LSB), two clock periods after the load (`signoff sim signoff/agatrim.toml reload --corner tt`, 2026-12-26, drawn core extracted). The row runs at tt alone, because what a load sets at every corner is the code, whose effect the range and residual rows hold at every corner.

### Comparator in the cycle

The comparator stores its preamplifier's offset while cmpclk is high and the stage settles on the new code, and amplifies the settled output after the falling edge. A strobe delayed inside the comparator then fires its latch, and an SR latch holds the bit until the SAR samples it at the next rising edge (doc/notes/comparator.md).

| Event | Time after the falling edge of cmpclk |
|---|---|
| latch-side storage switches open | at once |
| preamplifier inputs move from outn to outp and outn | about 20 ns |
| the input switches' kick on outp and outn stays under 0.25 LSB (0.44 mV) | 0.01 to 0.10 µs |
| strobe fires the latch | 0.95 to 1.63 µs (1.25 µs at tt) |
| q set | 0.3 to 1.3 ns after the strobe |
| SAR samples q | 2 µs, at the next rising edge |

The times come from the comparator's block bench at the four corners and the four crossing corners, on its schematic (doc/notes/comparator.md, section Results). The preamplifier's gain is 17 to 26, and its time constant stays below a quarter of the strobe delay at every corner. The comparator's offset after storage is 0.21 mV σ at tt and 0.16 mV σ at ss_cold at the stage output, under 16 fixed-seed mismatch samples of its block bench on its schematic (2026-12-26), against 2.76 mV σ before storage.

### Residual

The residual is what a trim leaves at the output at gain 32. In the trim bench's transient the simulator's devices are silent, so it gives the residual without noise. The model spreads the same search with the noise at the comparator's decision, taken from the stage's .noise at gain 32 filtered by the preamplifier.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Transient, no mismatch, upstream offset +4 or -4 mV (mV) | 0.19 | 0.86 | 0.39 | 1.55 |
| Transient, worst of 8 fixed-seed mismatch samples (mV) | 1.42 | 1.35 | 2.00 | 1.88 |
| Model, noise at the decision (mV rms) | 0.84 | 0.95 | | |
| Model, σ of 1,000 draws with that noise (mV) | 1.32 | 1.39 | | |
| Model, worst of 1,000 draws (mV) | 3.98 | 4.04 | | |
| Model, draws within 5 mV and within 20 mV | 100%, 100% | 100%, 100% | | |

The transient rows are residual, residual_mismatch and residual_margin (at most 5 mV, the project's own row beside the specification's 20 mV), from the CI run of 18104a7 named in section Results, on the stage with the op-amp, network and driver extracted (doc/notes/stage.md, section "Offset storage in the trim"). On 64 fresh mismatch draws at the four corners and the four crossings (`make robustness ROBUSTNESS_SEED=13`, outside CI, on the cells of c449edb, before the power-down devices) the worst residual was 1.84 mV, and on the cells of 18104a7 six fresh draws of seed 41 at ss_cold gave at most 1.51 mV. The model rows are `make model-records` on the cells of c449edb, the model fed by block decks with the drawn core extracted: the op-amp's and the comparator's offsets are drawn from their block mismatch records (0.996 and 0.212 mV σ), the upstream offset is ±4 mV, and the ladder is drawn without its mismatch, which the transient's samples carry (doc/notes/model.md, section "Residual with decision noise"). A normal fit to the model's draws puts the share beyond 20 mV below 1e-40 ppm, which says only that such a residual needs a fault that the model does not hold.

## Power-down

pd high stops every current of the stage. The converter's mirror, sinks and error amplifier stop, so every bias copy stops, and its start-up is held off, because a stopped converter is exactly what the start-up would kick. The op-amp's VOCM divider opens and its class-AB output gates go to their rails, so both output devices are off and outp and outn float to the next stage's common mode through its input resistors. The comparator's preamplifier and its bias divider are off, and the ladder's bias trickle opens. While pd is high the SAR ignores cal and load, and a pd that rises during a trim ends it with the code cleared and done low. An idle SAR keeps its code, so the stage needs no trim when it wakes. pd falling releases the start-up, and the converter and the op-amp restart on the held code.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff, 3.6 V, 125 C |
|---|---|---|---|---|---|---|
| AVDD current in power-down (µA) | 5 | 0.197 | 0.285 | 0.146 | 0.152 | 0.335 |
| output after the release against before, 50 to 55 µs later (mV) | 0.88 | 9e-7 | 2.1e-4 | 2.5e-5 | 1.7e-5 | 8e-6 |
| last time the output is 0.88 mV or more from its value before (µs after the release) | | 4.5 | 8.0 | 4.7 | 3.0 | 5.7 |

The wake bench (benches/wake.sp) holds code +255 at gain 32 from 12 µs, the largest trim current, powers the stage down from 30 to 60 µs and compares the output 50 to 55 µs after the release with its value before. Its second case takes DVDD away while pd is high and drops the pd pin while DVDD is absent. The pd shifter then holds the stage down (the current in the table's first row is the same to within 1 nA) until DVDD returns, and the stage then wakes as in the first case. The figures are from `signoff sim signoff/agatrim.toml wake` on 2026-12-26, drawn core extracted, and the CI run in section Results holds the same rows.

## Shared reference

The stages of a cascade can trim against one Iref. The leading stage runs on its own VREF and R_VI with ext_ref low, and its iref_out, a ten-unit copy of Iref, is wired to the iref_in of one following stage, whose ext_ref is high. The follower's error amplifier and pass device are then off and its R_VI carries nothing, so its ladder, its range mirror and every bias of its op-amp and comparator copy the leader's Iref. Each stage brings out one iref_out, so a longer cascade is a chain in which every stage but the last leads the next. With ext_ref low, iref_in may be left open, and an unused iref_out may be left open too: with iref_out open the stage's settled AVDD current at tt, code 0, is 548.719 µA in the power-up bench, the same to the printed digit as with the sink deleted from the netlist (`signoff sim signoff/agatrim.toml powerup --corner tt`, 2026-12-26, and a copy of its run deck).

A follower's input-referred range is VREF·R1A over the leader's R_VI instead of its own. Both are rppd in arrays on one die, so the process corners cancel as they do within a stage, and what remains is the local mismatch and any gradient between the two arrays. The stages should therefore be placed close together, with their arrays in one orientation.

A leader's pd stops its iref_out, and with it every current of its followers except their start-up, which then draws about 6.5 µA a stage while it waits for iref_in. Stages that share a reference must be powered down together. A follower draws 3.5 to 7.4 µA less than a leader over the corners (its error amplifier's tail), while the current that its mirror takes through iref_in returns through the leader's AVSS.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| follower's range at full code, positive (mV) | 13.3 to 14.7 | 14.025 | 13.968 | 13.990 | 14.069 |
| follower's range at full code, negative (mV) | 13.3 to 14.7 | 14.025 | 13.981 | 13.990 | 14.069 |
| leader's AVDD current (µA) | | 548.0 | 487.0 | 471.0 | 616.6 |
| follower's AVDD current (µA) | | 543.7 | 483.4 | 463.6 | 612.2 |

The figures are from the clean-clone CI run of 8732305 (8 cores, 2026-12-26), two stages with the drawn core extracted (the stability bench changed after that run, the cascade decks did not): the leader at code 0 and gain 8 feeds the follower's inputs, and the follower is stepped to codes +255 and -255 at gain 32. Its gain is taken from its own input, the leader's output. One trim of the follower at tt in the same run (benches/cascade_trim.sp, the leader's input offset 0.5 mV, so 4 mV at the follower's input) ended at code -72 with a residual of 1.059 mV. The iref_out copy against the ladder's own sink was at most 1.90% in 16 mismatch samples at tt (row iref_out_copy, `signoff sim benches/blocks/blocks.toml converter_copy --corner tt --samples 16 --schematic`, the seed of `make block-mismatch`, converter schematic).

## Power-up and supply order

AVDD and DVDD may come up in either order, and DVDD may be absent while AVDD is up. Each up shifter has an AVDD-side hold that keeps the trim path parked until DVDD is valid: every ladder leg is steered to the dump, the driver input is starved, the gain tap is at 8 and the comparator rests in reset. The power-up bench ramps AVDD and VREF from zero over 10 µs and brings DVDD up 20 µs later or never. From 1 µs after the end of that ramp to the end of the run at 70 µs, the AVDD current averaged over any 1 µs exceeds its settled value by at most 50 µA, and no ladder leg drain falls below -0.1 V. The current is higher while the converter starts the bias, and after a 1 µs ramp it exceeds that bound for a few microseconds (copies of the power-up deck with a 1 µs ramp at tt, ss_hot, ss_cold and ff_cold). The SAR is held in reset (rst_n low) while DVDD comes up, so that it starts at code 0 and gain 8, and then no shifter flips when DVDD arrives. The pd shifter also comes up low with DVDD absent, so a late DVDD never holds the stage down, and a pd already high when DVDD arrives powers the stage down then. The ext_ref shifter comes up low as well, so until DVDD arrives every stage of a cascade runs on its own reference, and a follower takes iref_in from then on. Once DVDD has been present, a DVDD loss leaves every shifter in its last state, so a stage powered down before the loss stays down until DVDD returns and pd is low. A stored code is restored after power-up by a load once DVDD and the clock run. The start-up bench ramps AVDD, VREF and DVDD over 200 µs and checks the converter's output and the output common mode at its end. After a 1 µs AVDD ramp the converter starts the bias about 2 to 3 µs later, the output common mode swings to AVSS and back while the CMFB settles, and the outputs have settled about 4 to 4.5 µs after AVDD (copies of the trim deck of a882f77 at tt and at one ss_cold mismatch sample, doc/notes/stage.md, section "The dip and kick before the strobe"). The first comparator decision comes at least 6 µs after a calibrate strobe, so in those two runs a strobe given as soon as AVDD has settled and reset is released would still be decided on a settled output. The other corners were not run.

## Simulating the stage

The kit's PSP103 MOS model (psp103.va) has no limiting of the Newton step. When a step that spans a logic edge overshoots, the iterates can reach megavolts, the model's junction current turns nan there, and ngspice then stops with "timestep too small" because every retry starts from the nan iterate (doc/notes/stage.md, section "The nan stop"; benches/blocks/mos_junction_nan.sp shows it on lone devices). Such a stop is the simulator's and not the circuit's. The stage benches keep clear of it with these settings, and a deck that drives the stage should start from them:

- gear integration, reltol=1e-4 for stepped codes (range bench) or reltol=5e-4 with chgtol at its default for a whole trim (trim bench), and rshunt=1e12. Supply ramps under mismatch need tighter settings: 1e-4 for two stages in one deck and for the stability bench's ramp, 5e-5 for the start-up bench's 20 µs ramp and for two stages stepped after a ramp, and 2e-5 where DVDD returns while the pd shifter releases (doc/notes/stage.md, section "Shared reference and fresh draws"). With chgtol=1e-13, or with trtol raised above the 1 that ngspice sets beside XSPICE devices (`set xtrtol=3`), fresh mismatch draws stopped (doc/notes/crossings.md, section "Trims under fresh mismatch draws");
- supply ramps and slow steps need no fine step limit, but not an unlimited one: the start-up and stability benches stopped with 1 µs and 200 ns steps in their supply ramps and run at 50 ns;
- code, gain and clock edges of 1 ns or slower, as the SAR's bridges and the kit buffers give them;
- AVDD, DVDD and VREF ramped from zero in the transient itself (2 µs for AVDD in the THD bench), so the operating point is the trivial one;
- after the ramp, few code bits switched on one edge: the THD bench sets one bit every 100 ns, and the range bench changes the gain, the sign and the magnitude 0.5 µs apart.
- some capacitance on every fast node: the comparator's latch, SR latch and strobe nodes carry 5 fF wire-load estimates, and its strobe inverter and strobe node about 25 fF each, because without them trims stopped at ss_cold as the strobe fired (doc/notes/comparator.md, section Design failures).

benches/blocks/level_shift_burst.sp keeps the deck that stopped in nan at ss_cold, as a case for a later kit or simulator.

## Results

Each row below is a row of the specification or one of the project's own rows as `signoff run signoff/agatrim.toml` judged it in the CI run on a clean clone of commit 18104a7 on 8 cores (2026-12-26, empty HOME, 1788 s, verdict SIGNOFF PASS agatrim, 45 of 45 spec items, 4 of 4 faults). Against the two-core run of c449edb that this table replaces, the stage has the power-down devices and the code load (sections "Code load" and "Power-down"), the comparator carries a cap on its strobe node (doc/notes/comparator.md, section Design failures), and the rows pd_current, pd_current_hot, pd_wake and reload are new. The figures that moved are the residual under mismatch (1.9964 at ss_cold sample 2 against 1.8361 mV at ff_cold sample 5), the supply rejection (60.053 against 61.574 dB), the power-up excess (13.337 against 31.536 uA, section "Power-down and code load" of doc/notes/stage.md), the output common-mode error (28.463 against 28.009 mV, the op-amp's VOCM switches, doc/notes/opamp.md), the bandwidth (1071.7 against 1076 kHz), the phase margins (71.294 against 71.352 and 76.455 against 76.471 deg), the THD (-92.05 against -92.127 dBc), the operating-point difference of the stability bench (0.14409 against 0.13697 mV), the nominal residual at tt (0.18954 against 0.18953 mV), the power (1.8019 against 1.802 mW) and the SAR's setup slack (9.8198 against 449.33 ns, now set by the code_in window against load, doc/notes/sar.md). Where gives the corner of the worst figure; Least and Greatest span the corners, mismatch samples and sweeps of the row. The Netlist column, added by tools/results_table.py, says what was simulated: "stage, drawn core extracted" is the whole stage with the op-amp, network and driver extracted (capacitance only) and the converter, idac, mirror, comparator, level shift and kit buffers on their schematics, which is why sign-off's Status says "on the schematic"; "model fed by block decks" is the Python model with its block figures simulated at the same corner; "routed SAR" is the OpenROAD flow's routed database; "logic" is the SAR's Verilator bench or Icarus reset test; "drawn GDS" is a geometric check of the drawn cells. The input noise row is a stretch row and is missed. Items that stay open are listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Residual output offset after trim, gain 32, typical | at most 20 | 0.18954 | mV | tt | 0.18954 | 0.18954 | met on the schematic | stage, drawn core extracted |
| Residual output offset after trim, gain 32, upstream offset of either sign | at most 20 | 1.5543 | mV | ff_cold up_mv=-4 | 0.18954 | 1.5543 | met on the schematic | stage, drawn core extracted |
| Residual output offset after trim, gain 32, under mismatch | at most 20 | 1.9964 | mV | ss_cold sample 2 | 0.099072 | 1.9964 | met on the schematic | stage, drawn core extracted |
| Output offset before trim, gain 32 (reported) | no limit | 127.66 | mV | tt | 127.63 | 127.7 | measured on the schematic (stretch) | stage, drawn core extracted |
| Clock cycles from calibrate strobe to a settled 9-bit code | at most 12 | 10.988 | cycles | tt | 10.988 | 10.988 | met on the schematic | stage, drawn core extracted |
| Closed-loop gain, gain pin at 32 | at least 31.36, at most 32.64 | 31.909 | V/V | ff_cold | 31.909 | 31.923 | met on the schematic | stage, drawn core extracted |
| Closed-loop gain, gain pin at 8 | at least 7.84, at most 8.16 | 7.9938 | V/V | ff_cold | 7.9938 | 7.9948 | met on the schematic | stage, drawn core extracted |
| Power at 3.3 V and 27 C, holding a code | at most 5 | 1.8019 | mW | tt | 1.8019 | 1.8019 | met on the schematic | stage, drawn core extracted |
| Supply rejection at 1 MHz, gain 32, after trim, input-referred by the closed-loop gain at 1 MHz | at least 36 | 60.053 | dB | tt sample 4 | 60.053 | 62.681 | met on the schematic | stage, drawn core extracted |
| Input-referred cancellation range at full positive code | at least 13.3, at most 14.7 | 14.195 | mV | ff_cold | 14.059 | 14.195 | met on the schematic | stage, drawn core extracted |
| Input-referred cancellation range at full negative code (magnitude) | at least 13.3, at most 14.7 | 14.195 | mV | ff_cold | 14.06 | 14.195 | met on the schematic | stage, drawn core extracted |
| Phase margin of the differential loop, gain 8, next-stage load, bias from a ramped supply | at least 55 | 71.294 | deg | ff_cold | 71.294 | 79.972 | met on the schematic | stage, drawn core extracted |
| Phase margin of the common-mode loop, gain 8, next-stage load, bias from a ramped supply | at least 55 | 76.455 | deg | ff_cold | 76.455 | 79.706 | met on the schematic | stage, drawn core extracted |
| Phase margin of the voltage-to-current converter loop, bias from a ramped supply | at least 55 | 85.263 | deg | ff_cold | 85.263 | 86.896 | met on the schematic | stage, drawn core extracted |
| Converter regulation error after a supply ramp | at most 5 | 1.699 | mV | ff_cold | 0.466 | 1.699 | met on the schematic | stage, drawn core extracted |
| Output common-mode error after a supply ramp | at most 50 | 28.463 | mV | ss_cold | 6.867 | 28.463 | met on the schematic | stage, drawn core extracted |
| THD at 10 kHz, 4 Vpp differential output, gain 8, 3.0 V | at most -60 | -92.05 | dBc | ss_hot vdd=3.0 | -96.282 | -92.05 | met on the schematic | stage, drawn core extracted |
| Closed-loop -3 dB bandwidth, gain 32 | at least 500 | 1071.7 | kHz | ss_hot | 1071.7 | 2389.7 | met on the schematic | stage, drawn core extracted |
| Input-referred noise at 10 kHz, gain 32 (.noise) | at most 40 | 46.528 | nV/rtHz | ss_hot | 29.986 | 46.528 | missed on the schematic (stretch) | stage, drawn core extracted |
| Noise rise at full code over code zero, 10 kHz, gain 32 (.noise) | at most 0.5 | 0.40628 | dB | ff_cold | 0.24416 | 0.40628 | met on the schematic (stretch) | stage, drawn core extracted |
| Model against transistors, cancellation range at full code | at most 3 | 0.69837 | % | ss_cold | 0.56695 | 0.69837 | met on the schematic | model fed by block decks, drawn core extracted |
| SAR self-checking bench around the stage model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| SAR reset test in Icarus, unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| SAR routed in sg13g2_stdcell, worst setup slack at the slow and fast corners, 5% derate | at least 0 | 9.8198 | ns | tt | 9.8198 | 9.8198 | met | routed SAR |
| SAR routed in sg13g2_stdcell, worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1432 | ns | tt | 0.1432 | 0.1432 | met | routed SAR |
| SAR routed in sg13g2_stdcell, router violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed SAR |
| Input-referred cancellation range at full positive code, gain 8 | at least 13.3, at most 14.7 | 14.185 | mV | ff_cold | 14.033 | 14.185 | met on the schematic | stage, drawn core extracted |
| Input-referred cancellation range at full negative code, gain 8 (magnitude) | at least 13.3, at most 14.7 | 14.244 | mV | ff_cold | 14.155 | 14.244 | met on the schematic | stage, drawn core extracted |
| Model, input-referred cancellation range at full positive code, from the block figures | at least 13.3, at most 14.7 | 14.154 | mV | ff_cold | 14.056 | 14.154 | met on the schematic | model fed by block decks, drawn core extracted |
| Model, input-referred cancellation range at full negative code (magnitude), from the block figures | at least 13.3, at most 14.7 | 14.154 | mV | ff_cold | 14.056 | 14.154 | met on the schematic | model fed by block decks, drawn core extracted |
| Residual output offset after trim, gain 32, under mismatch, noiseless transient (decision noise is carried by the model's residual record) | at most 5 | 1.9964 | mV | ss_cold sample 2 | 0.099072 | 1.9964 | met on the schematic | stage, drawn core extracted |
| Operating point of the loop-gain runs against the state reached by the supply ramp, largest node difference | at most 10 | 0.14409 | mV | ss_hot | 0.0006406 | 0.14409 | met on the schematic | stage, drawn core extracted |
| Power-up, dvdd absent, smallest \|out - outb\| of the twelve up shifters over AVDD | at least 0.8 | 1 |  | tt dvdd_at_us=30 | 1 | 1 | met on the schematic | stage, drawn core extracted |
| Power-up, dvdd absent, up shifters off the parked state (code, gain and power-down low, clock high) | at most 0 | 0 |  | tt dvdd_at_us=30 | 0 | 0 | met on the schematic | stage, drawn core extracted |
| Power-up, up shifters that flip when dvdd arrives with the sar at code 0 and gain 8 | at most 0 | 0 |  | tt dvdd_at_us=30 | 0 | 0 | met on the schematic | stage, drawn core extracted |
| Power-up, lowest idac leg drain once AVDD has settled | at least -0.1 | 1.8979 | V | ss_cold dvdd_at_us=30 | 1.8979 | 2.548 | met on the schematic | stage, drawn core extracted |
| Power-up, AVDD current averaged over 1 us above the settled stage current | at most 50 | 13.337 | uA | ss_hot dvdd_at_us=30 | 0.14924 | 13.337 | met on the schematic | stage, drawn core extracted |
| Power-up, output common-mode error at the end of the run | at most 50 | 28.463 | mV | ss_cold dvdd_at_us=30 | 6.8675 | 28.463 | met on the schematic | stage, drawn core extracted |
| AVDD current in power-down, code +255, gain 32 | at most 5 | 0.285 | uA | ss_hot dvdd_loss=0 | 0.14554 | 0.285 | met on the schematic | stage, drawn core extracted |
| AVDD current in power-down at ff, 3.6 V and 125 C | at most 5 | 0.33502 | uA | ff_cold temp=125 | 0.33502 | 0.33502 | met on the schematic | stage, drawn core extracted |
| Output 50 to 55 us after power-down is released, against its value before, code +255, gain 32 | at most 0.88 | 0.0002078 | mV | ss_hot dvdd_loss=0 | 1.1454e-06 | 0.0002078 | met on the schematic | stage, drawn core extracted |
| Output offset after a reset and a load of the stored code, against the trimmed residual, gain 32 | at most 0.44 | 1.15e-05 | mV | tt | 1.15e-05 | 1.15e-05 | met on the schematic | stage, drawn core extracted |
| SAR bench, second calibration: done low from the strobe to the new code, and the new code right | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| Drawn cells, N+ outside an n-well farther than 20 um from a substrate tie (LU.b, strict) | at most 0 | 0 |  | tt | 0 | 0 | met | drawn GDS |
| Drawn cells, Metal1 wide-metal spacing violations | at most 0 | 0 |  | tt | 0 | 0 | met | drawn GDS |
| Drawn cells, Metal2 to Metal5 wide-metal spacing violations | at most 0 | 0 |  | tt | 0 | 0 | met | drawn GDS |
| Drawn cells, spacing violations of metal wider than 10 um | at most 0 | 0 |  | tt | 0 | 0 | met | drawn GDS |
| Drawn cells, TopMetal2 wide-metal spacing violations | at most 0 | 0 |  | tt | 0 | 0 | met | drawn GDS |

## Curves

| Curve | Plot | Source |
|---|---|---|
| Cancellation range against code, model and transistors | ![range](plots/range_code_tt.png) | `make model-records`, tt, model fed by the block decks, drawn core extracted |
| Trim, output and code, code by code | ![trim](plots/trim_settling.png) | `make plots` (tools/plots.py), trim bench at tt on the cells of commit 57d32da, residual 0.19 mV, code -72, drawn core extracted |
| Loop gain and phase at gain 8, worst corner | ![loop](plots/loop_gain8.png) | same script, stability bench at ff_cold, the lowest pm_dm of the four corners (71.3 degrees at 4.98 MHz), drawn core extracted |
| Output spectrum at 10 kHz, gain 8 | ![thd](plots/thd_spectrum.png) | same script, THD bench at tt and 3.0 V, -94.8 dBc, drawn core extracted |

## Layout

The op-amp, the network with R_VI, and the driver are drawn by the klayout.db scripts in layout/. Each has zero errors in the kit's KLayout DRC and an LVS match in sign-off, and the project's own rule script reports no latch-up or wide-metal spacing violation.

| Cell | Size (µm) | Area (µm²) | Layout |
|---|---|---|---|
| opamp | 265.4 × 211.9 | 56 238 | ![opamp](../layout/opamp.png) |
| network | 171.0 × 178.7 | 30 565 | ![network](../layout/network.png) |
| driver | 31.1 × 53.4 | 1 660 | ![driver](../layout/driver.png) |

The network is one common-centroid array of both strings and R_VI, with dummies, the phase-lead capacitors across Rb and Ra, and the tap switches. The converter, ladder, mirror, comparator and level shift are not drawn: the drawn core is the op-amp, the network and the driver, and the other cells are simulated as schematics. The SAR has been placed and routed in sg13g2_stdcell by the stock OpenROAD flow (flow/run.sh) with a core of about 3 745 µm².
