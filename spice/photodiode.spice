* GALIA photodiode bench model

* SIG carries the signal photocurrent in uA as a voltage.
* Current leaves the anode A, so it flows into the receiver input.
.subckt galia_photodiode K A SIG
bsig kj aj i=1e-6*v(SIG)
idark kj aj dc 1n
cj kj aj 217f
rshunt kj aj 1g
rseries aj A 50
rk K kj 1m
.ends galia_photodiode
