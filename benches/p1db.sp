Pewsteer cascade input P1dB at 12 GHz, total available power of four coherent sources, stepped up to compression
.include ../spice/pewsteer.spice
.include ../spice/beam_table.spice
.include ../spice/feed_line.spice
.include table_top.spice

.param state=5 from_state={state} to_state={state} t_change=1n t_edge=100p
.param theta_deg={asin((2*state-7)/7*sin(3.14159265/4))*180/3.14159265}
.param psi={3.14159265*sin(theta_deg*3.14159265/180)} w_rf={2*3.14159265*12g}

Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}
Vlna_en lna_en_src 0 dc {vdd}
Rlna_en lna_en_src lna_en 100
Rload rfout 0 50

* SOURCES
* pin_dbm is the available power of the four sources together. Each floating 50 ohm source of
* open-circuit amplitude a offers a^2/400 W, so a = 10*sqrt(P) for a total P in watts.
* The amplitude ramps up over 300 ps, because a full-size sine from rest rings the feed lines.
.param pin_dbm=-20 amplitude={10*sqrt(pow(10, (pin_dbm-30)/10))}
Bant1 src1p src1m v={amplitude}*min(1, time/300p)*sin(w_rf*time)
Bant2 src2p src2m v={amplitude}*min(1, time/300p)*sin(w_rf*time-psi)
Bant3 src3p src3m v={amplitude}*min(1, time/300p)*sin(w_rf*time-2*psi)
Bant4 src4p src4m v={amplitude}*min(1, time/300p)*sin(w_rf*time-3*psi)
Rant1 src1m ant1n 50
Rant2 src2m ant2n 50
Rant3 src3m ant3n 50
Rant4 src4m ant4n 50
Xfeed1 src1p ant1n a1p a1n 0 feed_line
Xfeed2 src2p ant2n a2p a2n 0 feed_line
Xfeed3 src3p ant3n a3p a3n 0 feed_line
Xfeed4 src4p ant4n a4p a4n 0 feed_line

* Trapezoidal steps of 6 ps at most keep the gain within 0.1 dB of the AC value at 12 GHz.
* Gear at this step damps the Q 30 passives and reads about 2.5 dB low.
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* POWER STEPS
* Each level is a fresh 3 ns run from the operating point, read in its last nanosecond. Stepping
* stops once the gain is 1.3 dB below that of the lowest level, so the overdriven levels, which
* cost the most time, are not run.
set step = 0
set reference = none
foreach level -20 -17 -11 -8 -6 -4 -2 0 2 4 6
  alterparam pin_dbm = $level
  reset
  tran 6p 3n 0 6p
  let sine = v(rfout)*sin(2*3.14159265*12e9*time)
  let cosine = v(rfout)*cos(2*3.14159265*12e9*time)
  meas tran in_phase integ sine from=2n to=3n
  meas tran quadrature integ cosine from=2n to=3n
  let gain = 10*log10(((2e9*in_phase)^2 + (2e9*quadrature)^2)/100/1e-3) - $level
  echo level $level dBm, gain $&gain dB
  let out = v(rfout)
  let pin = $level + 0*time
  wrdata p1db_{$step}.txt out pin
  let next = $step + 1
  set step = $&next
  if $step = 1
    set reference = $&gain
  end
  if $step > 2
    if gain < $reference - 1.3
      break
    end
  end
end
.endc
.end
