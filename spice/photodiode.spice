* GALIA photodiode bench model

* SIG carries the signal photocurrent in uA as a voltage.
* Current leaves the anode A, so it flows into the receiver input.
.subckt galia_photodiode K A SIG
bsig K junction i=1e-6*v(SIG)
idark K junction dc 1n
cjunction K junction 217f
rshunt K junction 1g
rseries junction A 50
.ends galia_photodiode
