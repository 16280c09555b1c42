comparator trip error along the ramp

.param tclk=3.125u t0={64*tclk} slope=566 t_ramp=20u t_stop=1050u
* abstol back to 1 fA for this deck, which has no amplifier input node. With 1e-16
* the slow_cold transient runs past 30 minutes; at 1e-15 it takes seconds, and the
* typ and fast_hot figures of both passes moved by under 2 uV.
.options method=gear reltol=1e-4 abstol=1e-15

* shared stimulus, each instance gets its own 1 kOhm
* Every source starts at 0 and ramps with the supply, so the transient's operating point is
* the all-zero one; at fast_hot the direct operating point needed ngspice's transient fallback.
vvbase nbase 0 pwl(0 0 {t_ramp} 0.8)
vvrst nrst 0 pwl(0 0 {t_ramp} 0.25)
vramp nramp 0 pwl(0 0 {t_ramp} 0.25 {t0} 0.25 {t_stop} {0.25+slope*(t_stop-t0)})
vhold nhold 0 pwl(0 0 {t_ramp} 0.25)
vaz naz 0 pwl(0 0 {t_ramp} {vddd} {61*tclk} {vddd} {61*tclk+2n} 0)
vsel nsel 0 pwl(0 0 {62*tclk} 0 {62*tclk+2n} {vddd})
vsup vdda 0 pwl(0 0 {t_ramp} {vdd})
vsup2 vdda2 0 pwl(0 0 {t_ramp} {vdd})
vhalf nhalf 0 {vddd/2}

* one comparator per sample level, d = 0.8 - vs
.subckt leg vdda nbase nrst nramp naz nsel comp ramp params: vs=0.8
vlevel lv 0 pwl(0 0 {t_ramp} {vs})
rout lv vout 1k
rbase nbase vbase 1k
rrst nrst vrst 1k
rramp nramp ramp 1k
raz naz az 1k
rsel nsel sel 1k
ibc ibc 0 pwl(0 0 {t_ramp} 0.5u)
xdut vdda 0 vout vbase ramp vrst az sel comp ibc comparator
cload comp 0 5f
.ends leg

xd20 vdda nbase nrst nramp naz nsel c20 r20 leg vs=0.78
xd100 vdda nbase nrst nramp naz nsel c100 r100 leg vs=0.70
xd200 vdda2 nbase nrst nramp naz nsel c200 r200 leg vs=0.60
xd300 vdda nbase nrst nramp naz nsel c300 r300 leg vs=0.50
xd400 vdda nbase nrst nramp naz nsel c400 r400 leg vs=0.40
xd450 vdda nbase nrst nramp naz nsel c450 r450 leg vs=0.35
xzero vdda nbase nrst nramp naz nsel czero rzero leg vs=0.805

* held ramp, for the drift of X and Y over 800 us (3.2 ms at the slow slope)
xhold vdda nbase nrst nhold naz nsel chold rhold leg vs=0.35

.control
save v(nhalf) v(c20) v(c100) v(c200) v(c300) v(c400) v(c450) v(czero) v(r20) v(r100) v(r200) v(r300) v(r400) v(r450) i(vsup2) v(xhold.xdut.x) v(xhold.xdut.y)
tran 0.1u 1050u 0 0.5u
option

* first pass at the 8-bit slope, second at the slow range's quarter slope
set tag = ""
set slope = 566
foreach pass 1 2
  if $pass = 2
    set tag = "_slow"
    set slope = 141.5
    alterparam slope = 141.5
    alterparam t_stop = 3450u
    reset
    * 2 us largest step: against 0.5 us the slow figures moved by under 10 uV at typ and fast_hot
    tran 0.4u 3450u 0 2u
  end
  let half = v(nhalf)[0]
  let tstart = 64*3.125u

  let errmax = -1e9
  let errmin = 1e9
  let nok = 0
  foreach d 20 100 200 300 400 450
    let tc = -1
    let low0 = -1
    meas tran low0 find v(c$d) at=199u
    meas tran tc when v(c$d)=v(nhalf) rise=1 td=200u
    let vtrip = -1
    if tc > 0
      meas tran vtrip find v(r$d) at=$&tc
      meas tran vbegin find v(r$d) at=199u
      let err = (vtrip - vbegin - $d*1m)*1e3
      if low0 < half and vtrip > 0
        echo "trip_err{$tag}_mv_$d = $&err"
        let nok = nok + 1
        if err > errmax
          let errmax = err
        end
        if err < errmin
          let errmin = err
        end
        if $d = 200
          let delay = (tc - tstart - 0.2/$slope)*1e6
          echo "delay{$tag}_us = $&delay"
        end
      else
        echo "comp already high at ramp start, d = $d mV"
      end
    else
      echo "no trip at d = $d mV"
    end
  end
  if nok = 6
    let span = errmax - errmin
    echo "trip_err_span{$tag}_mv = $&span"
  end

  if $pass = 1
    let czero0 = -1
    meas tran czero0 find v(czero) at=200u
    if czero0 > half
      echo "zero_high = 1"
    else
      echo "zero_high = 0"
    end

    meas tran isup avg i(vsup2) from=100u to=1000u
    let idd = -isup*1e6
    echo "idd_ua = $&idd"
  end

  meas tran x0 find v(xhold.xdut.x) at=200u
  meas tran y0 find v(xhold.xdut.y) at=200u
  if $pass = 1
    meas tran x1 find v(xhold.xdut.x) at=1000u
    meas tran y1 find v(xhold.xdut.y) at=1000u
    echo "hold_x_level_v = $&x1"
  else
    meas tran x1 find v(xhold.xdut.x) at=3400u
    meas tran y1 find v(xhold.xdut.y) at=3400u
  end
  let driftx = (x1 - x0)*1e3
  let drifty = (y1 - y0)*1e3
  echo "hold_x_drift{$tag}_mv = $&driftx"
  echo "hold_y_drift{$tag}_mv = $&drifty"
end
.endc
.end
