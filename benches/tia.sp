* tia: transimpedance, bandwidth and loop phase margin into a 1 pF column

.include spice/tia.spice

* closed loop
Vsup vsup 0 {vdd}
Rsup vsup vsup_r 1
Lsup vsup_r vdd 1n
Ibias 0 ibias 10u
Ribias ibias 0 10meg
Xtia in out ibias vdd 0 tia
Ccol in 0 1p
Cload out 0 250f
Isink in 0 dc 0 ac 1

* two-port copy, pins driven in turn through 1 F
Vsup2 vsup2 0 {vdd}
Rsup2 vsup2 vsup2_r 1
Lsup2 vsup2_r vdd2 1n
Ibias2 0 ibias2 10u
Ribias2 ibias2 0 10meg
Xtia2 in2 out2 ibias2 vdd2 0 tia
Ccol2 in2 0 1p
Cload2 out2 0 250f
Cdrvin in2 drvin 1
Vdrvin drvin 0 dc 0 ac 0
Cdrvout out2 drvout 1
Vdrvout drvout 0 dc 0 ac 0

.control
set num_threads=1

* operating point, idle and with the full 40 uA on the column
* Power is read from this op. Should the op ever fail, ngspice quietly takes a transient one
* instead, and the idle current would then have to come from a short transient.
op
let power_uw = -i(vsup)*v(vsup)*1e6
let col_dc_mv = v(in)*1e3
echo "power_uw = $&power_uw"
echo "col_dc_mv = $&col_dc_mv"
alter isink dc=40u
op
let col_dc_40u_mv = v(in)*1e3
echo "col_dc_40u_mv = $&col_dc_40u_mv"
alter isink dc=0

* closed-loop transimpedance
ac dec 40 100k 10g
let zt = vm(out)
let zt_ohm = zt[0]
echo "zt_ohm = $&zt_ohm"
wrdata tia_response.txt zt
meas ac f3db_hz when zt=zt_ohm/sqrt(2) fall=1
let bw_mhz = f3db_hz/1e6
echo "bw_mhz = $&bw_mhz"

* The loop closes inside the cell, which can hold no ideal source, so it is broken in the
* two-port sense: the copy's pins are driven in turn, and the return ratio of the
* non-reciprocal part of its admittance (the input gm) is taken with both loads on.
alter vdrvin acmag=1
ac dec 40 100k 10g
let y11 = -i(vdrvin)
let y21 = -i(vdrvout)
set drive_in_plot = $curplot
alter vdrvin acmag=0
alter vdrvout acmag=1
ac dec 40 100k 10g
let y12 = -i(vdrvin)
let y22 = -i(vdrvout)
let y11 = {$drive_in_plot}.y11
let y21 = {$drive_in_plot}.y21
let loop = -y12*(y21 - y12)/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_fu_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_phase at=loop_fu_hz
let pm_deg = 180 + loop_phase_deg
echo "pm_deg = $&pm_deg"
.endc

.end
