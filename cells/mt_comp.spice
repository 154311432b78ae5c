.subckt mt_comp c1 out vss cw=20u cl=20u rl=200u

* MILLER NETWORK
* Each loop gives its own size, because the two loops' feedback factors differ by 2.4 to 8 times.
xrz c1 mid vss rppd w=0.5u l={rl} b=0  ; nulling resistor, moves the zero past crossover
xcc mid out cap_cmim w={cw} l={cl}  ; Miller capacitor, sets the loop's crossover
.ends mt_comp
