Pewsteer beam states: passive loss and inter-element phase at 12 GHz
.include ../spice/pewsteer.spice
.include ../spice/beam_table.spice
.include antennas.spice
.include table_top.spice

.param state=0 from_state={state} to_state={state} t_change=1n t_edge=100p
.param drive1=1 drive2=1 drive3=1 drive4=1 ac_amp=1 tran_amp=0
.param theta_deg={asin((2*state-7)/7*sin(3.14159265/4))*180/3.14159265}

Vvdd vdd 0 dc {vdd}
Vvcc vcc 0 dc {vcc}
Vlna_en lna_en_src 0 dc {vdd}
Rlna_en lna_en_src lna_en 100
Rload rfout 0 50

.control
set num_threads=1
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
    let vin = v(xtop.lna_in)
    let iin = -l.xtop.xbalun.ls#branch
    let vre = real(vin)
    let vim = imag(vin)
    let ire = real(iin)
    let iim = imag(iin)
    echo BEAM $&state $&drive $&vre $&vim $&ire $&iim
    destroy all
    let drive = drive + 1
  end
  let state = state + 1
end
.endc
.end
