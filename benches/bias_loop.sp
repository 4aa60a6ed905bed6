bias_loop: reference loop gain of bias_ota, pass device and bias_rbank over every mix code

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vsupl 1
Lsup vsupl vdd 1n

* reference
Vref vrefs 0 0.2
Rref vrefs vref 1k

* ibias, with the stand-in for the master diode inside tia
Iib 0 ibias 10u
Rib ibias 0 10meg
XMB ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* mix code, swept in .control
.param mix=0
.param bit0={mix - 2*floor(mix/2)}
.param bit1={floor(mix/2) - 2*floor(mix/4)}
.param bit2={floor(mix/4) - 2*floor(mix/8)}
.param bit3={floor(mix/8) - 2*floor(mix/16)}
.param bit4={floor(mix/16) - 2*floor(mix/32)}
Vm0 m0s 0 {vdd*bit0}
Rm0 m0s mix0 1k
Vm1 m1s 0 {vdd*bit1}
Rm1 m1s mix1 1k
Vm2 m2s 0 {vdd*bit2}
Rm2 m2s mix2 1k
Vm3 m3s 0 {vdd*bit3}
Rm3 m3s mix3 1k
Vm4 m4s 0 {vdd*bit4}
Rm4 m4s mix4 1k

* ratio code 64
Vlo los 0 0
Rlo los zero 1k
Vhi his 0 {vdd}
Rhi his one 1k

* loop
* Vinj sits in series with the OTA input. That input is a gate, far above the
* 4 kOhm seen at the bank top, so voltage injection alone is accurate.
Xota vref fb gate ibias vdd 0 bias_ota
Vinj fb top dc 0 ac 1
Xbank top mix0 mix1 mix2 mix3 mix4 vdd 0 bias_rbank
Xmirror gate top zero zero zero zero zero zero one vp vn vdd 0 mirror_bank

* starting point
* Newton from all nodes at zero runs away through the loop past 60 kV, where the kit's
* poly resistor model pinches off and the bank's resistor-only nodes go singular (xbank.b8,
* xbank.n11 at ss_cold). We start it near the loop's point instead, with the six legs that
* ratio code 64 turns off at vdd. The nodesets are released before the point is solved, and
* loop_error_mv shows where it landed.
.nodeset v(top)=0.2 v(gate)=0.57 v(ibias)=0.42 v(vp)={vdd-0.55} v(vn)=0.38
+ v(xmirror.master)={vdd-0.42} v(xmirror.stack)=0.62 v(xmirror.copy)=0.38
+ v(xmirror.out0)={vdd} v(xmirror.cas0)={vdd} v(xmirror.out1)={vdd} v(xmirror.cas1)={vdd}
+ v(xmirror.out2)={vdd} v(xmirror.cas2)={vdd} v(xmirror.out3)={vdd} v(xmirror.cas3)={vdd}
+ v(xmirror.out4)={vdd} v(xmirror.cas4)={vdd} v(xmirror.out5)={vdd} v(xmirror.cas5)={vdd}

.control
set num_threads=1
save fb top vref gate xmirror.master

* operating point at mix code 0
op
let gate_v = v(gate)
let pass_vds_v = v(xmirror.master) - v(top)
echo "gate_v = $&gate_v"
echo "pass_vds_v = $&pass_vds_v"

* worst case over every mix code
set pm_worst = 360
set gain_worst = 1000
set ugf_worst = 1e12
set error_worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam mix = $code
  reset

  * the loop's own point: top must sit at vref
  op
  let error_mv = 1000 * abs(v(top) - v(vref))
  echo "mix $code: loop error $&error_mv mV"
  if error_mv > $error_worst
    set error_worst = "$&error_mv"
  end

  ac dec 20 10 1g
  let tloop = -v(top) / v(fb)
  let tdb = db(tloop)
  let tph = 180 / pi * cph(tloop)
  meas ac ugf_hz when tdb=0 fall=1
  meas ac phase_deg find tph at=ugf_hz
  let pm = 180 + phase_deg
  let gdc = tdb[0]
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  if gdc < $gain_worst
    set gain_worst = "$&gdc"
  end
  if ugf_hz < $ugf_worst
    set ugf_worst = "$&ugf_hz"
  end
end

let ugf_mhz = $ugf_worst / 1e6
echo "pm_deg = $pm_worst"
echo "gain_db = $gain_worst"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_error_mv = $error_worst"
.endc

.end
