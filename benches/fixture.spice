* ==========================================================================
* fixture.spice
* Supply, reference and control pins of the AC benches
* ==========================================================================
* The including deck sets the parameters code and low.

Vsupply vdd      0 {vdd}
Vground vss      0 0
Bref    vdd      iref I = {100u * (temper + 273.15) / 300.15}
Vlow    low_gain 0 {vdd * low}
Vtrim0  trim0    0 {vdd * (code - 2 * floor(code / 2))}
Vtrim1  trim1    0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2  trim2    0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3  trim3    0 {vdd * floor(code / 8)}
