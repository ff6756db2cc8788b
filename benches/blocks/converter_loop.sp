converter loop phase margin
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/converter.sp
.param vdd=3.3
.option method=gear reltol=1e-4

Vdd avdd 0 {vdd}
Vref vrefs 0 dc 1.2 ac 1
Rref vrefs vref 1k

X1 vref rvi iref iref_out iref_in ibias_amp ibias_cmp vb 0 avdd 0 avdd avdd 0 converter

* r_vi stand-in, 17 units
XR1 rvi r1 0 rppd w=2u l=22.94u
XR2 r1 r2 0 rppd w=2u l=22.94u
XR3 r2 r3 0 rppd w=2u l=22.94u
XR4 r3 r4 0 rppd w=2u l=22.94u
XR5 r4 r5 0 rppd w=2u l=22.94u
XR6 r5 r6 0 rppd w=2u l=22.94u
XR7 r6 r7 0 rppd w=2u l=22.94u
XR8 r7 r8 0 rppd w=2u l=22.94u
XR9 r8 r9 0 rppd w=2u l=22.94u
XR10 r9 r10 0 rppd w=2u l=22.94u
XR11 r10 r11 0 rppd w=2u l=22.94u
XR12 r11 r12 0 rppd w=2u l=22.94u
XR13 r12 r13 0 rppd w=2u l=22.94u
XR14 r13 r14 0 rppd w=2u l=22.94u
XR15 r14 r15 0 rppd w=2u l=22.94u
XR16 r15 r16 0 rppd w=2u l=22.94u
XR17 r16 rb 0 rppd w=2u l=22.94u
Vrvi rb 0 0

* loads: ladder input, op-amp and comparator bias diodes
Viref iref 0 0.7
Vamp ibias_amp 0 {vdd-1.0}
Vcmp ibias_cmp 0 {vdd-1.0}

* The loop is a unity-gain follower (vref to rvi), so its gain follows from the
* closed-loop response as T = H/(1-H). The break point sits inside the cell.
.control
op
ac dec 40 1k 1g
let h = v(rvi)/v(vref)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0
meas ac phase_deg find tph when tdb=0
meas ac t_dc_db find tdb at=1k
let pm = 180+phase_deg
echo "pm_vi_deg = $&pm"
.endc
.end
