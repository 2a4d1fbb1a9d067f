* Trim pins of the whole-converter benches

* Codes found by the trim bench on the extracted core at each corner, picked
* here by supply
.param trim_code = {vdd < 1.7 ? 22 : vdd > 1.9 ? 15 : 19}

* Drive each pin through 1 kohm
vt4 t4_src 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vt3 t3_src 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt2 t2_src 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt1 t1_src 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt0 t0_src 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
