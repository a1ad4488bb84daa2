* dobtoa trim pins

* trim code from the parameter, through 200 ohm
.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vt4 t4_src 0 {b4*vdd}
Vt3 t3_src 0 {b3*vdd}
Vt2 t2_src 0 {b2*vdd}
Vt1 t1_src 0 {b1*vdd}
Vt0 t0_src 0 {b0*vdd}
Rt4 t4_src trim4 200
Rt3 t3_src trim3 200
Rt2 t2_src trim2 200
Rt1 t1_src trim1 200
Rt0 t0_src trim0 200
