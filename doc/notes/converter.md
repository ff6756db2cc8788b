# Voltage-to-current converter

The converter forces VREF onto R_VI so that Iref = VREF/R_VI flows, and hands out copies of that current. A five-transistor OTA (NMOS pair w=20u l=2u in weak inversion, PMOS mirror load) drives the gate of an NMOS pass device whose source is rvi. The pass device's drain current is exactly the current in R_VI. It flows through a cascoded PMOS mirror of ten units (main and cascode w=4u l=2u each, 2.35 µA per unit at tt), whose input is a low-voltage cascoded diode with the cascodes at vb.

Two PMOS units copy Iref/5 into an NMOS diode of two units (w=4u l=4u). NMOS units on that diode make every sink:

| Sink | Units | Current at tt (µA) |
|---|---|---|
| iref (ladder input) | 10 | 23.5 |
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
| pdh, pdhb | in | power-down from the level shift, AVDD levels, pdh high in power-down |
| avdd, avss | supply | |

## Loop

The loop is a unity-gain follower from vref to rvi through the OTA and the pass device, which works as a source follower into R_VI. A cap_cmim of about 1.35 pF (30 µm square) on the pass gate sets the dominant pole. The next pole is at rvi, where 1/gm of the pass device in parallel with R_VI meets the string's capacitance, estimated above 100 MHz.

## Start-up

With no current the OTA tail and vb are both dead. A trickle PMOS (w=0.5u l=80u, gate at avss) pulls node su high, and su turns on two long NMOS devices (w=1u l=40u): one sinks a limited current from the PMOS mirror's diode node and one pulls vb down. Pulling only the diode node was not enough (see below). An NMOS with its gate on rvi pulls su low once R_VI carries current of its own, which leaves su at about 7 mV at tt in operation.

The start-up current flows for as long as VREF is below about 0.7 V, for example while the reference is still ramping after AVDD. The copies are then biased, so the sinks and vb are already near their final values when VREF arrives. The long devices keep the supply current during this phase within the 90 µA budget at every corner.

## Power-down

With pdh high, XQ1 pulls the mirror gate (pd) to AVDD, so the ten units and every copy stop, XQ3 pulls the NMOS diode nd to AVSS, so every sink and the OTA's tail stop, and XQ2 pulls the pass gate low. The start-up is held off too. XQ4 holds su at AVSS and the trickle XS1 takes pdh on its gate instead of AVSS, so it opens. A stopped converter is exactly the state that the start-up kicks, and without these two the trickle would lift su, XS3 and XS4 would turn on, and the converter would either restart or fight the pull-ups. When pdh falls, XS1 charges su and the start-up runs as it does at power-up. The four switches are minimum-width hv devices, and none carries current in normal operation.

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

The loop bench derives the loop gain from the follower's closed-loop response, T = H/(1 - H), because the break point is inside the cell. At tt this was checked once against a Tian probe placed on the pass gate of a copy of the netlist: 86.1 degrees at 3.80 MHz against 86.3 degrees at 3.78 MHz.

## Design notes

| Failure | Cause | Fix |
|---|---|---|
| start-up bench stuck at rvi = 0 with the start-up device pulling the diode node to 0 V | vb has no current in the dead state and floats to about AVDD - 0.34 V, so every PMOS cascode stays off and no current reaches the NMOS diode | a second start-up device pulls vb down as well |
| stage start-up bench stopped with 'timestep too small' at 13.3 µs while AVDD ramped ahead of VREF | su was released by a copy on nd, and the kick itself raised nd. With VREF at 0 the pass device carried nothing, so the kick switched itself off, the current died and su rose again. This loop oscillated at about 6.8 MHz (su from 0.05 to 1.38 V in converter_ramp.sp, the same at a 5 ns step), and every sink and vb passed the pulses on to the DAC, the mirror and the op-amp bias | su is released by an NMOS on rvi instead, so it responds only to current in R_VI, and the kick devices were lengthened from l=1u to l=40u to bound the steady start-up current (67 µA at most, at ff_cold) |
