* Two-pole loop with Tian's probe
.include loop_params.spice
.param vac=1 iac=0
vprobe y x dc 0 ac {vac}
iprobe 0 x dc 0 ac {iac}
rin y 0 10k
e1 n1 0 y 0 -1
r1 n1 n2 1k
c1 n2 0 {1/(2*3.14159265358979*1k*p1)}
e2 n3 0 n2 0 {a0}
r2 n3 n4 1k
c2 n4 0 {1/(2*3.14159265358979*1k*p2)}
e3 n5 0 n4 0 1
ro n5 x 1k
.control
ac dec 50 1e3 1e11
let loop_x = v(x)
let loop_y = v(y)
write tian_v.raw loop_x loop_y
alterparam vac=0
alterparam iac=1
reset
ac dec 50 1e3 1e11
let loop_i = i(vprobe)
let tia_out = v(n5)
write tian_i.raw loop_i tia_out
.endc
.end
