* Operating point of the macro straight by source stepping
* Plain Newton and gmin stepping failed in every run of the load (three corners, 40 seeds each),
* loop, dropout, psrr and mux benches at 55d535c, and source stepping finds the operating point.
* Going straight there takes 420 Newton iterations against 2934 (load bench at tt) for the same
* solution. It is an option card because a reset in .control reads the netlist again and drops
* options set there.
.option noopiter gminsteps=0
