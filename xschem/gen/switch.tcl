note "Clock-boosted NMOS switch for Cs2 and the adder"
pin gate in
pin a inout
pin b inout
pin vss inout
row "Switch"
nmos M1 nfet_01v8_lvt 1 0.42 a gate b vss "W=1: Ron C far under 100 ns on 0.4 pF; L=0.42 is the shortest lvt length the models take"
