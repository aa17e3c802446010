Capacitor DAC weights of one side, each bit driven alone in a small-signal run
* The top plate sees every unit in series with the rest, so its response to bit k alone is
* C_k over the whole top-plate capacitance. The ten responses, scaled to add up to 511 units, are the
* weights the converter really has, and their sum is the share of the top plate the bits hold.

* CAPACITOR DAC
xdac top b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 0 capdac
xcp top 0 cparasitic c=25f
rtop top 0 1e12

* BOTTOM PLATES
vb1 b1 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb8 b8 0 dc 0 ac 0
vb9 b9 0 dc 0 ac 0
vb10 b10 0 dc 0 ac 0

.control
set num_threads=1
* each ac run opens a plot of its own, so every response is kept in a variable
alter @vb1[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r1 = "$&response"
alter @vb1[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r2 = "$&response"
alter @vb2[acmag] = 0
alter @vb3[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r3 = "$&response"
alter @vb3[acmag] = 0
alter @vb4[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r4 = "$&response"
alter @vb4[acmag] = 0
alter @vb5[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r5 = "$&response"
alter @vb5[acmag] = 0
alter @vb6[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r6 = "$&response"
alter @vb6[acmag] = 0
alter @vb7[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r7 = "$&response"
alter @vb7[acmag] = 0
alter @vb8[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r8 = "$&response"
alter @vb8[acmag] = 0
alter @vb9[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r9 = "$&response"
alter @vb9[acmag] = 0
alter @vb10[acmag] = 1
ac lin 1 1meg 1meg
let response = mag(v(top))
set r10 = "$&response"
alter @vb10[acmag] = 0
let total = $r1 + $r2 + $r3 + $r4 + $r5 + $r6 + $r7 + $r8 + $r9 + $r10
let weight = 511 * $r1 / total
echo "weight_1 = $&weight"
let weight = 511 * $r2 / total
echo "weight_2 = $&weight"
let weight = 511 * $r3 / total
echo "weight_3 = $&weight"
let weight = 511 * $r4 / total
echo "weight_4 = $&weight"
let weight = 511 * $r5 / total
echo "weight_5 = $&weight"
let weight = 511 * $r6 / total
echo "weight_6 = $&weight"
let weight = 511 * $r7 / total
echo "weight_7 = $&weight"
let weight = 511 * $r8 / total
echo "weight_8 = $&weight"
let weight = 511 * $r9 / total
echo "weight_9 = $&weight"
let weight = 511 * $r10 / total
echo "weight_10 = $&weight"
echo "bit_share = $&total"
.endc
.end
