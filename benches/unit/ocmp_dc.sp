* ocmp trip points, hysteresis, delay and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ocmp.spice
.temp 27

.param vdd=1.8 vdrvn=-2.2 vcm_mv=0 up_mv=0 down_mv=0
.param vcm={vcm_mv/1000}

* supplies and bias
Vvdd vdd 0 {vdd}
Vdrvn vdrvn 0 {vdrvn}
Vbias vbias 0 {vdrvn}
Ibias 0 nb 10u
Xunit nb nb vbias vbias sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* inputs behind the tap impedance
Vinn innsrc 0 {vcm}
Vinp inpsrc 0 pwl(
+ 0 {vcm-0.03} 20u {vcm-0.03} 320u {vcm+0.03} 340u {vcm+0.03} 640u {vcm-0.03} 660u {vcm-0.03}
+ 660.001u {vcm+(up_mv+10)/1000} 680u {vcm+(up_mv+10)/1000} 680.001u {vcm+0.03} 700u {vcm+0.03}
+ 700.001u {vcm+(down_mv-10)/1000} 720u {vcm+(down_mv-10)/1000})
Rinp inpsrc inp 100k
Rinn innsrc inn 100k

* comparator and its load
Xdut inp inn vdd vdrvn nb y ocmp
Xload y 0 0 vdd vdd yb sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
foreach cm 0 600 1200
  alterparam vcm_mv = $cm
  alterparam up_mv = 0
  alterparam down_mv = 0
  reset
  tran 20n 720u 0 100n
  let half = v(vdd)[0]/2
  meas tran t_up when v(y)=half rise=1 td=20u
  meas tran t_down when v(y)=half fall=1 td=330u
  meas tran inp_up find v(inp) at=t_up
  meas tran inn_up find v(inn) at=t_up
  meas tran inp_down find v(inp) at=t_down
  meas tran inn_down find v(inn) at=t_down
  let up = 1000*(inp_up-inn_up)
  let down = 1000*(inp_down-inn_down)
  set upval = "$&up"
  set downval = "$&down"

  alterparam vcm_mv = $cm
  alterparam up_mv = $upval
  alterparam down_mv = $downval
  reset
  tran 2n 720u 0 5n
  let half = v(vdd)[0]/2
  meas tran t_rise when v(y)=half rise=1 td=650u
  meas tran t_fall when v(y)=half fall=1 td=690u
  meas tran idd_high avg i(vvdd) from=300u to=320u
  meas tran idd_low avg i(vvdd) from=620u to=640u
  meas tran ivn_high avg i(vdrvn) from=300u to=320u
  meas tran ivn_low avg i(vdrvn) from=620u to=640u

  let trip_up_mv_cm{$cm} = $upval
  let trip_down_mv_cm{$cm} = $downval
  let hysteresis_mv_cm{$cm} = $upval - ($downval)
  let offset_mv_cm{$cm} = ($upval + ($downval))/2
  let delay_rise_ns_cm{$cm} = 1e9*(t_rise-660.001e-6)
  let delay_fall_ns_cm{$cm} = 1e9*(t_fall-700.001e-6)
  let idd_ua_cm{$cm} = -1e6*max(idd_high, idd_low)
  let ivdrvn_ua_cm{$cm} = 1e6*max(ivn_high, ivn_low)
  print trip_up_mv_cm{$cm} trip_down_mv_cm{$cm} hysteresis_mv_cm{$cm} offset_mv_cm{$cm}
  print delay_rise_ns_cm{$cm} delay_fall_ns_cm{$cm} idd_ua_cm{$cm} ivdrvn_ua_cm{$cm}
end
.endc

.end
