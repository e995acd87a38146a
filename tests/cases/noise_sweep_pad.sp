Noise sweep method on a matched 6 dB pad behind the first of four sources
* Sources 2 to 4 feed their own loads, so the first source's resistor is the whole noise reference.
.param state=0
Vant1 src1 0 dc 0 ac 1
Rant1 src1 in 50
Rshunt1 in 0 150.48
Rseries in rfout 37.35
Rshunt2 rfout 0 150.48
Rload rfout 0 50
Vant2 src2 0 dc 0 ac 1
Rant2 src2 0 50
Vant3 src3 0 dc 0 ac 1
Rant3 src3 0 50
Vant4 src4 0 dc 0 ac 1
Rant4 src4 0 50
.temp 25
