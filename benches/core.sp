Pewsteer core with its shunt inductors, feed lines and balun into 50 ohm: loss and slice sameness at 12 GHz
.include ../spice/summing_network.spice
.include ../spice/balun.spice
.include ../spice/beam_table.spice
.include antennas.spice
.include core_lines.spice

* With uniform=1 every source sits at 0 degrees, so an element's transfer carries its slice alone.
.param state=0
.param theta_deg={(1-uniform)*asin((2*state-7)/7*sin(3.14159265/4))*180/3.14159265}

Vvdd vdd 0 dc {vdd}

* CORE, SUMMING WIRES AND SHUNT INDUCTORS
Xcore a1p a1n a2p a2n a3p a3n a4p a4n top A B C bottom
+ flip1 flip2 flip3 flip4 flip_b1 flip_b2 flip_b3 flip_b4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4
+ vdd 0 shifter_array
Xsum top A B C bottom pin_top pin_bottom summing_network

* BALUN INTO 50 OHM
Xbalun pin_top pin_bottom out 0 balun
Vsense out load 0
Rload load 0 50

.control
set num_threads=1

* BEAM STATES, ALL FOUR AND EACH ELEMENT ALONE
let state = 0
while state < 8
  alterparam state = $&state
  reset
  let drive = 0
  while drive < 5
    alter vant1 acmag = 0
    alter vant2 acmag = 0
    alter vant3 acmag = 0
    alter vant4 acmag = 0
    if drive = 0 or drive = 1
      alter vant1 acmag = 1
    end
    if drive = 0 or drive = 2
      alter vant2 acmag = 1
    end
    if drive = 0 or drive = 3
      alter vant3 acmag = 1
    end
    if drive = 0 or drive = 4
      alter vant4 acmag = 1
    end
    ac lin 1 12g 12g
    let vre = real(v(out))
    let vim = imag(v(out))
    let ire = real(vsense#branch)
    let iim = imag(vsense#branch)
    echo BEAM $&state $&drive $&vre $&vim $&ire $&iim
    destroy all
    let drive = drive + 1
  end
  let state = state + 1
end

* EQUAL CODES ON EVERY SLICE, EACH ELEMENT ALONE
alterparam uniform = 1
foreach code 0 16 31
  foreach flip 0 1
    alterparam common_code = $code
    alterparam common_flip = $flip
    reset
    let drive = 1
    while drive < 5
      alter vant1 acmag = 0
      alter vant2 acmag = 0
      alter vant3 acmag = 0
      alter vant4 acmag = 0
      if drive = 1
        alter vant1 acmag = 1
      end
      if drive = 2
        alter vant2 acmag = 1
      end
      if drive = 3
        alter vant3 acmag = 1
      end
      if drive = 4
        alter vant4 acmag = 1
      end
      ac lin 1 12g 12g
      let vre = real(v(out))
      let vim = imag(v(out))
      echo SLICE $code $flip $&drive $&vre $&vim
      destroy all
      let drive = drive + 1
    end
  end
end
.endc
.end
