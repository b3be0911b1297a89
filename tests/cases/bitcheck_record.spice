* Synthetic receiver record for the bit checker
.include pattern.spice
rdout dout 0 1meg
rout out 0 1meg
rref ref 0 1meg
.control
run
let tia_out = v(out)
let tia_ref = v(ref)
write record.raw v(dout) tia_out tia_ref
.endc
.end
