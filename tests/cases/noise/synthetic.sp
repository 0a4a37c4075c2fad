Netlist of the synthetic folding tables
.subckt electrode a b
r1 a b 51k
.ends electrode
.subckt switch a b
r1 a b 2k
.ends switch
xelectrode in a electrode
xswitch a b switch
.end
