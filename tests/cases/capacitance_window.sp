* capacitance window: 10 fF from in to ground, and 5 fF from in to a node b that follows in
* until tswitch and then falls by twice the swing, as a gate's drain does after the window
c1 in 0 10f
c2 in b 5f
eb b s in 0 1
vs s 0 pwl(0 0 {tswitch} 0 {tswitch + 0.1n} {-2 * vdd})
