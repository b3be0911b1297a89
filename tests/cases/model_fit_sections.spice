* Known second-order section and one pole for the model fit
* Z_T = 7 kOhm, f_n = 1/(2 pi sqrt(LC)) = 503.292 MHz, Q = sqrt(L/C)/R = 0.8
* one pole of gain 4 at 1/(2 pi R C) = 1 GHz
iin 0 sense dc 0 ac 1
rsense sense 0 7k
esection drive 0 sense 0 1
rseries drive coil 395.2847
lseries coil top 100n
cshunt top 0 1p
epole gain 0 sense 0 {4/7000}
rpole gain pole 1k
cpole pole 0 159.15494f
.control
ac dec 40 1meg 20g
let section = v(top)
let pole = v(pole)
write sections.raw section pole
.endc
.end
