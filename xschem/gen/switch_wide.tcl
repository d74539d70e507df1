note "Clock-boosted NMOS switch for Cs1"
pin gate in
pin a inout
pin b inout
pin vss inout
row "Switch"
nmos M1 nfet_01v8_lvt 4 0.42 a gate b vss "W=4: Ron C under 30 ns on 1.07 pF passing VDD at ss_cold with the gate at 2.4 VDD"
