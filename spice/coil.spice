* ------------------------------------------------------------------ coil.spice
* Differential tank coil, pi model with Q of 10

* Ideal elements are used because the PDK has no inductor model. The series
* resistance is set so that the whole pi, substrate branches included, has
* Q = 10 at 5.8 GHz.

.subckt coil tp tn vss

* ------------------------------------------------------------------ series branch
Lcoil   tp  mid  0.8n
Rcoil   mid tn   2.82

* ------------------------------------------------------------------ oxide and substrate
Coxp    tp  subp 25f
Rsubp   subp vss 300
Coxn    tn  subn 25f
Rsubn   subn vss 300

.ends coil
