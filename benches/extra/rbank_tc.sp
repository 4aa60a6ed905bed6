rbank_tc: bias_rbank resistance at 27 C and TC from -20 to 85 C for every mix code

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vsupl 1
Lsup vsupl vdd 1n

* static mix levels
Vhi his 0 {vdd}
Rhi his one 1k
Vlo los 0 0
Rlo los zero 1k

* one bank per code, each forced from 0.20 V through 1 kOhm
Vt0 t0s 0 0.2
Rt0 t0s top0 1k
Xb0 top0 zero zero zero zero zero vdd 0 bias_rbank
Vt1 t1s 0 0.2
Rt1 t1s top1 1k
Xb1 top1 one zero zero zero zero vdd 0 bias_rbank
Vt2 t2s 0 0.2
Rt2 t2s top2 1k
Xb2 top2 zero one zero zero zero vdd 0 bias_rbank
Vt3 t3s 0 0.2
Rt3 t3s top3 1k
Xb3 top3 one one zero zero zero vdd 0 bias_rbank
Vt4 t4s 0 0.2
Rt4 t4s top4 1k
Xb4 top4 zero zero one zero zero vdd 0 bias_rbank
Vt5 t5s 0 0.2
Rt5 t5s top5 1k
Xb5 top5 one zero one zero zero vdd 0 bias_rbank
Vt6 t6s 0 0.2
Rt6 t6s top6 1k
Xb6 top6 zero one one zero zero vdd 0 bias_rbank
Vt7 t7s 0 0.2
Rt7 t7s top7 1k
Xb7 top7 one one one zero zero vdd 0 bias_rbank
Vt8 t8s 0 0.2
Rt8 t8s top8 1k
Xb8 top8 zero zero zero one zero vdd 0 bias_rbank
Vt9 t9s 0 0.2
Rt9 t9s top9 1k
Xb9 top9 one zero zero one zero vdd 0 bias_rbank
Vt10 t10s 0 0.2
Rt10 t10s top10 1k
Xb10 top10 zero one zero one zero vdd 0 bias_rbank
Vt11 t11s 0 0.2
Rt11 t11s top11 1k
Xb11 top11 one one zero one zero vdd 0 bias_rbank
Vt12 t12s 0 0.2
Rt12 t12s top12 1k
Xb12 top12 zero zero one one zero vdd 0 bias_rbank
Vt13 t13s 0 0.2
Rt13 t13s top13 1k
Xb13 top13 one zero one one zero vdd 0 bias_rbank
Vt14 t14s 0 0.2
Rt14 t14s top14 1k
Xb14 top14 zero one one one zero vdd 0 bias_rbank
Vt15 t15s 0 0.2
Rt15 t15s top15 1k
Xb15 top15 one one one one zero vdd 0 bias_rbank
Vt16 t16s 0 0.2
Rt16 t16s top16 1k
Xb16 top16 zero zero zero zero one vdd 0 bias_rbank
Vt17 t17s 0 0.2
Rt17 t17s top17 1k
Xb17 top17 one zero zero zero one vdd 0 bias_rbank
Vt18 t18s 0 0.2
Rt18 t18s top18 1k
Xb18 top18 zero one zero zero one vdd 0 bias_rbank
Vt19 t19s 0 0.2
Rt19 t19s top19 1k
Xb19 top19 one one zero zero one vdd 0 bias_rbank
Vt20 t20s 0 0.2
Rt20 t20s top20 1k
Xb20 top20 zero zero one zero one vdd 0 bias_rbank
Vt21 t21s 0 0.2
Rt21 t21s top21 1k
Xb21 top21 one zero one zero one vdd 0 bias_rbank
Vt22 t22s 0 0.2
Rt22 t22s top22 1k
Xb22 top22 zero one one zero one vdd 0 bias_rbank
Vt23 t23s 0 0.2
Rt23 t23s top23 1k
Xb23 top23 one one one zero one vdd 0 bias_rbank
Vt24 t24s 0 0.2
Rt24 t24s top24 1k
Xb24 top24 zero zero zero one one vdd 0 bias_rbank
Vt25 t25s 0 0.2
Rt25 t25s top25 1k
Xb25 top25 one zero zero one one vdd 0 bias_rbank
Vt26 t26s 0 0.2
Rt26 t26s top26 1k
Xb26 top26 zero one zero one one vdd 0 bias_rbank
Vt27 t27s 0 0.2
Rt27 t27s top27 1k
Xb27 top27 one one zero one one vdd 0 bias_rbank
Vt28 t28s 0 0.2
Rt28 t28s top28 1k
Xb28 top28 zero zero one one one vdd 0 bias_rbank
Vt29 t29s 0 0.2
Rt29 t29s top29 1k
Xb29 top29 one zero one one one vdd 0 bias_rbank
Vt30 t30s 0 0.2
Rt30 t30s top30 1k
Xb30 top30 zero one one one one vdd 0 bias_rbank
Vt31 t31s 0 0.2
Rt31 t31s top31 1k
Xb31 top31 one one one one one vdd 0 bias_rbank

.control
set num_threads=1

option temp=-20
op
option temp=27
op
option temp=85
op

* TC is the slope of a least-squares line through the three temperatures,
* divided by R at 27 C. Bow is how far R at 27 C sits below the -20 to 85 C chord.
let step_max = 0
let bow_max = 0
let tc_last = 0
let code = 0
while code < 32
  let r_cold = op1.top$&code / (-op1.i(vt$&code))
  let r_room = op2.top$&code / (-op2.i(vt$&code))
  let r_hot = op3.top$&code / (-op3.i(vt$&code))
  let slope = (-50.6667 * r_cold - 3.6667 * r_room + 54.3333 * r_hot) / 5532.67
  let tc = 1e6 * slope / r_room
  let bow = 100 * abs(r_room - r_cold - (r_hot - r_cold) * 47 / 105) / r_room
  echo "r0_ohm_$&code = $&r_room"
  echo "tc_ppm_$&code = $&tc"
  if bow > bow_max
    let bow_max = bow
  end
  if code > 0
    let step = abs(tc - tc_last)
    if step > step_max
      let step_max = step
    end
  end
  let tc_last = tc
  let code = code + 1
end
echo "tc_step_max_ppm = $&step_max"
echo "bow_pct_max = $&bow_max"
.endc

.end
