* ==========================================================================
* coils.spice
* Lumped gate and degeneration coils, Q of 8
* ==========================================================================
* Series resistance is 2 pi 1 GHz L / 8, so Q is 8 at 1 GHz and rises
* with frequency, as a spiral's does below its self-resonance.

.subckt coil a b inductance=1n
Lcoil   a   mid {inductance}
Rloss   mid b   {2 * 3.14159265 * 1e9 * inductance / 8}
.ends coil
