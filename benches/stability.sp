agatrim loop stability at gain 8 from a ramped supply
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/network.sp
.include ../cells/opamp.sp
.include ../cells/converter.sp
.include ../cells/idac.sp
.include ../cells/mirror.sp
.include ../cells/driver.sp
.include ../cells/comparator.sp
.include ../cells/level_shift.sp
.include ../cells/agatrim.sp
.include harness/next_stage.sp
.include harness/logic_buffers.sp
.param vdd=3.3 dvdd=1.2
* 1 Tohm from every node to ground (picoamperes) lets the operating point converge at ss_cold
.option rshunt=1e12

* supplies ramp from zero in the transient; op and ac take the final levels through alter
vavdd avdd_s 0 pwl(0 0 20u {vdd})
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 pwl(0 0 20u {dvdd})
rdvdd dvdd_s dvdd 1
vvref vref_s 0 ac 0 pwl(0 0 20u 0 60u 1.2)
rvref vref_s vref 1

* upstream stage at zero signal
ecm cm 0 avdd 0 0.5
rsp cm inp 20
rsn cm inn 20

* code 0, gain 8, the comparator clock resting high as the sar leaves it
xbuf 0 0 0 0 0 0 0 0 0 0 dvdd code8 code7 code6 code5 code4 code3 code2 code1 code0 g32 cmpclk dvdd 0 logic_buffers

* the stage is cells/agatrim.sp's own agatrim_open, so the loops are broken in the product netlist
* itself: tian probes sit between the op-amp drains and the output nets that the network, the
* op-amp's cm sense, the comparator and the load see
xdut inp inn drvp drvn outp outn vref iref_in iref_out code8 code7 code6 code5 code4 code3 code2 code1 code0 g32
+ cmpclk 0 0 dec dvdd avdd 0 agatrim_open
vprp outp drvp dc 0 ac 0
vprn outn drvn dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0
xload outp outn 0 cm next_stage

* a first guess at mid-supply keeps the operating point out of a gmin-stepping failure in the rppd strings,
* and one stored state for the comparator's latches, which have no unique operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(drvp)={vdd/2} v(drvn)={vdd/2} v(xdut.vgp)={vdd/2} v(xdut.vgn)={vdd/2} v(xdut.injp)={vdd/2} v(xdut.injn)={vdd/2}
.nodeset v(xdut.rvi)=1.2 v(xdut.vb)={vdd-1.47} v(xdut.ibias_amp)={vdd-1.05} v(xdut.ibias_cmp)={vdd-1.05}
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.xcomparator.xa)={vdd} v(xdut.xcomparator.xb)={vdd} v(xdut.xcomparator.sa)=0 v(xdut.xcomparator.sb)=0

* the ramps' breakpoints and the step control place the points; 50 ns is the largest step kept,
* since with 200 ns newton lost avdd at 9.5 us at ff_cold and with 1 us at 10 us at tt, and with
* 100 ns three of 24 fresh draws stalled in the ramp even at reltol=1e-4
.tran 50n 80u

.control
save outp outn xdut.rvi xdut.vb xdut.iref xdut.ibias_amp xdut.vgp xdut.vgn vref avdd_s dvdd_s vref_s vprp#branch vprn#branch

* bias from the ramp. the ramp runs at reltol=1e-4, and op and ac get the default 1e-3 back. at the
* default, newton lost avdd near 0.7 V on fresh draws (seed 17 sample 2 and seed 53 sample 1 at
* ff_cold, seed 53 sample 1 and seed 59 sample 1 at ss_cold). pwl corners every 1, 0.5 or 0.25 us
* still stalled one of those draws or others. with reltol=1e-4 all 24 draws of seeds 17 and 43
* (samples 1 and 2) and 53 and 59 (samples 1 to 4) ran at both corners. with the four-unit diode
* branch of the converter (8732305) the nominal ff_cold run stopped at 4.55 us at 1e-4 in the clean-
* clone ci and ran at 5e-5, 2e-5, or 1e-4 with a 20 ns step, to the same margins
option reltol=5e-5
run
option reltol=1e-3
let ramped = vector(8)
let ramped[0] = outp[length(outp) - 1]
let ramped[1] = outn[length(outn) - 1]
let ramped[2] = xdut.rvi[length(xdut.rvi) - 1]
let ramped[3] = xdut.vb[length(xdut.vb) - 1]
let ramped[4] = xdut.iref[length(xdut.iref) - 1]
let ramped[5] = xdut.ibias_amp[length(xdut.ibias_amp) - 1]
let ramped[6] = xdut.vgp[length(xdut.vgp) - 1]
let ramped[7] = xdut.vgn[length(xdut.vgn) - 1]

* the operating point that ac linearises about must be the one the ramp reached
let supply_end = avdd_s[length(avdd_s) - 1]
let logic_end = dvdd_s[length(dvdd_s) - 1]
let reference_end = vref_s[length(vref_s) - 1]
alter @vavdd[dc] = supply_end
alter @vdvdd[dc] = logic_end
alter @vvref[dc] = reference_end

* newton from the nodesets runs into the kit models' nan on the extracted op-amp, so the operating
* point comes from a supply ramp of its own, which op_shift_mv holds against the ramp above; that
* ramp scales the sources' transient values, so they are set flat at the final levels first
alter @vavdd[pwl] = [ 0 $&supply_end 1 $&supply_end ]
alter @vdvdd[pwl] = [ 0 $&logic_end 1 $&logic_end ]
alter @vvref[pwl] = [ 0 $&reference_end 1 $&reference_end ]
* ngspice repeats this operating point before each of the five ac runs below, so its length is
* most of the run: a 5 us ramp and 20 us to settle hold op_shift_mv within 0.14 mV at ss_hot;
* steps of 50 ns and more failed at tt, and 20 ns crawled at ff_cold (doc/notes/stage.md, "CI cost")
optran 0 0 0 10n 25u 5u
op
let found = vector(8)
let found[0] = v(outp)
let found[1] = v(outn)
let found[2] = v(xdut.rvi)
let found[3] = v(xdut.vb)
let found[4] = v(xdut.iref)
let found[5] = v(xdut.ibias_amp)
let found[6] = v(xdut.vgp)
let found[7] = v(xdut.vgn)
let op_shift_mv = maximum(abs(tran1.ramped - found)) * 1000
echo "op_shift_mv = $&op_shift_mv"

* differential pair of runs
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 10 1g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 10 1g

* common-mode pair of runs
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 10 1g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 10 1g

* converter loop: a unity follower from vref to rvi, so its loop gain is h / (1 - h)
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vvref[acmag] = 1
ac dec 20 10 1g

let vd1 = (ac1.v(outp) - ac1.v(outn)) / 2
let id1 = (ac1.i(vprp) - ac1.i(vprn)) / 2
let vd2 = (ac2.v(outp) - ac2.v(outn)) / 2
let id2 = (ac2.i(vprp) - ac2.i(vprn)) / 2
let vc1 = (ac3.v(outp) + ac3.v(outn)) / 2
let ic1 = (ac3.i(vprp) + ac3.i(vprn)) / 2
let vc2 = (ac4.v(outp) + ac4.v(outn)) / 2
let ic2 = (ac4.i(vprp) + ac4.i(vprn)) / 2
let tdm = -1 / (1 - 1 / (2 * (id1 * vd2 - vd1 * id2) + vd1 + id2))
let tcm = -1 / (1 - 1 / (2 * (ic1 * vc2 - vc1 * ic2) + vc1 + ic2))
let follower = ac5.v(xdut.rvi) / ac5.v(vref)
let tvi = follower / (1 - follower)
let lgdm = db(tdm)
let lgcm = db(tcm)
let lgvi = db(tvi)
let phdm = 180 / pi * cph(tdm)
let phcm = 180 / pi * cph(tcm)
let phvi = 180 / pi * cph(tvi)
meas ac fc_dm when lgdm = 0 fall=1
meas ac fc_cm when lgcm = 0 fall=1
meas ac fc_vi when lgvi = 0 fall=1
meas ac phase_dm find phdm at=fc_dm
meas ac phase_cm find phcm at=fc_cm
meas ac phase_vi find phvi at=fc_vi
let pm_dm_deg = 180 + phase_dm
let pm_cm_deg = 180 + phase_cm
let pm_vi_deg = 180 + phase_vi
let fc_dm_mhz = fc_dm / 1e6
let fc_cm_mhz = fc_cm / 1e6
let fc_vi_mhz = fc_vi / 1e6
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "fc_vi_mhz = $&fc_vi_mhz"
echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_vi_deg = $&pm_vi_deg"
.endc
.end
