# Voltage-to-current converter

The converter forces VREF onto R_VI so that Iref = VREF/R_VI flows, and hands out copies of that current. A five-transistor OTA (NMOS pair w=20u l=2u in weak inversion, PMOS mirror load) drives the gate of an NMOS pass device whose source is rvi. The pass device's drain current is exactly the current in R_VI. It flows through a cascoded PMOS mirror of ten units (main and cascode w=4u l=2u each, 2.35 µA per unit at tt), whose input is a low-voltage cascoded diode with the cascodes at vb.

Four PMOS units copy 2·Iref/5 into an NMOS diode of four units (w=4u l=4u), so each NMOS unit on that diode carries Iref/10. NMOS units on that diode make every sink:

| Sink | Units | Current at tt (µA) |
|---|---|---|
| iref (ladder input) | 10 | 23.5 |
| iref_out (a following stage, cascoded) | 10 | 23.5 |
| ibias_amp | 4 | 9.7 |
| ibias_cmp | 2 | 4.8 |
| OTA tail | 2 | 4.7 |
| vb diode | 1 | 2.35 |

vb is the gate of a PMOS diode at one eighth of the unit W/L carrying one unit current. It sits about 1.47 V below AVDD at tt, which leaves 0.37 V on the main device and 0.56 V on the cascode of the converter's diode. The mirror and driver cells take the same vb, and their PMOS units run at the same density.

| Port | Direction | Description |
|---|---|---|
| vref | in | 1.2 V reference, gate input |
| rvi | in/out | top of R_VI in the network |
| iref | out | sinks Iref from the DAC ladder's input node |
| ibias_amp | out | sinks about 10 µA from the op-amp's bias diode |
| ibias_cmp | out | sinks about 5 µA from the comparator's bias diode |
| vb | out | PMOS cascode gate |
| iref_out | out | sinks Iref from a following stage's iref_in, open when unused |
| iref_in | in | the leading stage's iref_out, taken with ext_ref high, open when unused |
| pdh, pdhb | in | power-down from the level shift, AVDD levels, pdh high in power-down |
| exth, exthb | in | external reference from the level shift, AVDD levels, exth high with ext_ref high |
| avdd, avss | supply | |

## Loop

The loop is a unity-gain follower from vref to rvi through the OTA and the pass device, which works as a source follower into R_VI. A cap_cmim of about 1.35 pF (30 µm square) on the pass gate sets the dominant pole. The next pole is at rvi, where 1/gm of the pass device in parallel with R_VI meets the string's capacitance, estimated above 100 MHz.

## Start-up

With no current the OTA tail and vb are both dead. A trickle PMOS (w=0.5u l=80u, gate at avss) pulls node su high, and su turns on two long NMOS devices (w=1u l=40u): one sinks a limited current from the PMOS mirror's diode node and one pulls vb down. Pulling only the diode node was not enough (see below). An NMOS with its gate on rvi pulls su low once R_VI carries current of its own, which leaves su at about 7 mV at tt in operation.

The start-up current flows for as long as VREF is below about 0.7 V, for example while the reference is still ramping after AVDD. The copies are then biased, so the sinks and vb are already near their final values when VREF arrives. The long devices keep the supply current during this phase within the 90 µA budget at every corner.

## Power-down

With pdh high, XQ1 pulls the mirror gate (pd) to AVDD, so the ten units and every copy stop, XQ3 pulls the NMOS diode nd to AVSS, so every sink and the OTA's tail stop, and XQ2 pulls the pass gate low. The start-up is held off too. XQ4 holds su at AVSS and the trickle XS1 takes pdh on its gate instead of AVSS, so it opens. A stopped converter is exactly the state that the start-up kicks, and without these two the trickle would lift su, XS3 and XS4 would turn on, and the converter would either restart or fight the pull-ups. When pdh falls, XS1 charges su and the start-up runs as it does at power-up. The four switches are minimum-width hv devices, and none carries current in normal operation.

## Shared reference

A following stage of a cascade runs from the leading stage's Iref. The leader's iref_out is a ten-unit sink like the ladder's, and the follower takes it at iref_in with ext_ref high. Two PMOS switches in series (XE1 on exthb, XE2 on pdh) then join iref_in to the mirror's input node pd, XA7 opens the error amplifier's tail and XE3 holds the pass gate low, so R_VI carries nothing and rvi rests at 0 V. The ladder, the bias sinks and vb of the follower then copy the leader's current. With ext_ref low, or with pd high, one of the two switches is open and the stage is its own reference.

A follower's mirror input sits about 1.5 V above the ladder's input node (2.26 V against 0.7 V at tt), and a bare sink copied about 3% high there by channel-length modulation. The iref_out sink therefore has a cascode (XNOC, w=10u l=1u) whose gate is a stack of four small diodes (XNK1 to XNK4, w=1u l=1u) on the NMOS diode, at the cascode's own current density. The stack carries the diode's own current, so the cascode costs no supply current of its own, and it holds the sink drains 23 to 57 mV below nd over the corners. With iref_out open the cascode's drain falls to AVSS and the sink carries nothing: the stage's settled AVDD current at tt, code 0, is 548.719 µA in the power-up bench with iref_out open and the same to the printed digit with the sink and its cascode deleted from a copy of the netlist.

The start-up has to act differently on an external reference. At rest vb sits at AVDD and every PMOS cascode is off, so iref_in alone cannot start the mirror, and su would stay high for good because rvi stays at 0 V. With exth high the kick on pd (XS3) is opened by XS5, so the start-up never adds current to iref_in, and only the pull on vb (XS4) is left. su is then released by XS6 on nd through XS7, once the mirror carries iref_in. The pull on vb makes no current in nd by itself, so the oscillation described under Design notes (a kick that releases itself) cannot occur. If the leader is powered down and the follower is not, su stays high, every copy of the follower stops, and XS4 and the trickle draw about 6.5 µA (a copy of benches/blocks/converter_copy.sp with the leader's pdh high, tt, 200 µs transient, schematic). Stages that share a reference are therefore powered down together, and a follower's own pd holds su low as usual.

## Results

Figures from benches/blocks/converter_dc.sp, converter_loop.sp and converter_startup.sp (schematic). The dc bench holds iref at 0.7 V (the ladder input at tt) and the bias pins at AVDD - 1.0 V. The total includes the sinks.

| Corner | Iref (µA) | Iref error (%) | iref copy error (%) | Total (µA) | AVDD - vb (V) | PM (°) | UGF (MHz) | ref_err_mv after ramp |
|---|---|---|---|---|---|---|---|---|
| tt | 23.54 | 0.04 | -0.27 | 73.9 | 1.47 | 86.3 | 3.8 | 0.49 |
| ss_hot | 21.00 | -0.04 | -0.23 | 65.6 | 1.53 | 87.1 | 2.5 | 0.46 |
| ss_cold | 21.59 | -0.10 | -0.68 | 67.6 | 1.47 | 86.7 | 3.6 | 1.19 |
| ff_cold | 26.38 | 0.14 | -0.19 | 83.2 | 1.41 | 85.5 | 5.4 | 1.70 |
| ff_hot | 25.63 | 0.01 | 0.00 | 80.2 | 1.49 | 86.0 | 3.6 | 0.15 |

Iref error is the current in R_VI against VREF divided by the resistance that the bench finds. The iref copy error is the ladder sink against the same figure, at the fixed 0.7 V drain, and the copy's main device has no cascode. In the DAC bench the ladder input sits between 0.55 V (ss_hot) and 0.81 V (ff_cold) at the stage corners (doc/notes/idac.md, section Bias). The specification's limits are 0.5% on Iref, 90 µA with copies and 55 degrees of phase margin. In the start-up bench AVDD and VREF ramp from 0 over 10 µs. rvi reaches 1.19 V by 12.0 µs at every corner, and ss_hot is the slowest. A 200 µs ramp was also run once at tt and ss_cold on a copy of the start-up deck and ended at the same error.

In benches/blocks/converter_ramp.sp AVDD ramps over 0 to 20 µs and VREF over 20 to 60 µs, as in the stage start-up bench. su must not move while VREF is low, which is checked as its swing from 25 to 35 µs.

| Corner | su swing (mV) | Peak supply current (µA) | Final supply current (µA) | ref_err_mv |
|---|---|---|---|---|
| tt | 0.07 | 50.3 | 50.4 | 0.49 |
| ss_cold | 0.02 | 47.1 | 46.1 | 1.19 |
| ff_cold | 0.01 | 67.0 | 56.8 | 1.70 |

benches/blocks/converter_copy.sp joins a leader's iref_out to a follower's iref_in, both converters with their own 17-unit R_VI stand-ins and ladder inputs at 0.7 V. copy is iref_out against the leader's ladder sink, and follower is the follower's ladder sink against the same (schematic, `signoff sim benches/blocks/blocks.toml converter_copy --schematic`, 2026-12-26):

| Corner | iref_out (µA) | copy error (%) | follower's ladder error (%) | iref_in (V) | follower's rvi (µV) |
|---|---|---|---|---|---|
| tt | 23.52 | 0.21 | -0.10 | 2.26 | 0.007 |
| ss_hot | 20.99 | 0.14 | -0.05 | 1.95 | 2.8 |
| ss_cold | 21.55 | 0.41 | -0.17 | 1.85 | 0.0001 |
| ff_cold | 26.34 | 0.17 | -0.16 | 2.60 | 0.0001 |

Under 16 mismatch samples at tt (row iref_out_copy, seed 0 as in `make block-mismatch`) the copy error spans -0.94% to 1.90% (σ 0.68%) against the row's ±2%, and the follower's ladder against the leader's spans -1.77% to 1.98% (σ 1.13%), which adds the follower's own mirror and sink mismatch. With the first cut of the cascade (XNOC w=40u l=4u, a two-unit stack of 4u/4u diodes on a two-unit nd branch) the copy error spanned -0.64% to 1.10%, and the margin to 2% is now thin. With the four-unit nd branch the converter draws 78.5 µA at tt and 88.4 µA at ff_cold in converter_dc.sp (with its sinks), against 73.8 and 83.1 µA before, within the 90 µA of its target.

The loop bench derives the loop gain from the follower's closed-loop response, T = H/(1 - H), because the break point is inside the cell. At tt this was checked once against a Tian probe placed on the pass gate of a copy of the netlist: 86.1 degrees at 3.80 MHz against 86.3 degrees at 3.78 MHz.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| start-up bench stuck at rvi = 0 with the start-up device pulling the diode node to 0 V | vb has no current in the dead state and floats to about AVDD - 0.34 V, so every PMOS cascode stays off and no current reaches the NMOS diode | a second start-up device pulls vb down as well |
| stage start-up bench stopped with 'timestep too small' at 13.3 µs while AVDD ramped ahead of VREF | su was released by a copy on nd, and the kick itself raised nd. With VREF at 0 the pass device carried nothing, so the kick switched itself off, the current died and su rose again. This loop oscillated at about 6.8 MHz (su from 0.05 to 1.38 V in converter_ramp.sp, the same at a 5 ns step), and every sink and vb passed the pulses on to the DAC, the mirror and the op-amp bias | su is released by an NMOS on rvi instead, so it responds only to current in R_VI, and the kick devices were lengthened from l=1u to l=40u to bound the steady start-up current (67 µA at most, at ff_cold) |
| a follower's ladder was 2.7% above the leader's at tt, and iref_out 3% above the ladder sink (converter_copy.sp) | iref_out's bare sink ran at the follower's mirror input, about 1.5 V above the ladder input, and channel-length modulation raised its current | iref_out gets a cascode whose gate is a second diode stacked on nd at no extra current; the copy error fell to 0.2 to 0.6% over the corners |
| a follower with ext_ref high stayed off in the two-stage bench, iref_in at 0 V and vb at 3.0 V (tt), with the follower drawing 1.9 mA from its mirror copies | with su held low on an external reference, vb had no current and sat near AVDD, so every PMOS cascode blocked the mirror's input and the leader's sink pulled iref_in to AVSS; a subthreshold escape would take milliseconds | on an external reference the kick on pd is opened and the pull on vb stays, released by the diode's current through XS6 and XS7 |
| power-up excess 568.6 µA at ss_hot in the CI of 717ce0b, against 50 µA (13.3 µA before the shared reference) | the stage draws about 1 mA until its bias starts, and the start-up now had to charge the gates of the ten iref_out sink units and of a 160 µm² cascode through the two-unit copy into nd, so the bias started about 1.5 µs later, after the end of the supply ramp; smaller cascode and stack devices alone left 315 µA | four PMOS units into a four-unit NMOS diode (the same current per sink unit, 4.7 µA more at tt) and the cascode and stack at l=1u; the excess at ss_hot is 0.0009 µA |
