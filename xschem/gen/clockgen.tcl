source [file join [file dirname [info script]] lib.tcl]
note "Non-overlapping phases from current-starved delays, one tripler for each boosted line"
note "Each tripler kicks a second capacitor with a first one, and a small doubler holds its pull-down gates at 2 VDD while the line is low."
note "The delays start from the boosted gate nodes of the lines whose turn-off they follow."
foreach {name dir} {clk in vbn in bit in test_en in p1 out p2 out p1e_bst out p1_bst out p2e_bst out p2_bst out
                    p1in_bst out p1ref_bst out dhi_bst out dlo_bst out cmp_clk out vdd inout vss inout} {
    pin $name $dir
}

row "Clock input"
inv clk clk_b 4 1 0.42
inv clk_b clk_buf 4 1 0.42

row "Phase 1"
nand {{p2_bst_gate 2} {p2_clear 12} {p2e_bst_gate 2} {clk_buf 12}} p1e_b 0.84 0.42
inv p1e_b p1e 2 1 0.42
starved p1e_b p1e_bst_gate p1_late 3 3 1 "early-phase gap"
nor2 p1e p1_late p1_b 3 3 0.42
inv p1_b p1 6 2 0.42
starved p1e_b p1e_bst_gate p1_guard 7 7 4 "non-overlap"
inv p1_guard p1_clear 2 2 0.42

row "Phase 2"
nand {{p1_bst_gate 2} {p1_clear 12} {p1e_bst_gate 2} {clk_b 12}} p2e_b 0.84 0.42
inv p2e_b p2e 2 1 0.42
starved p2e_b p2e_bst_gate p2_late 3 3 1 "early-phase gap"
nor2 p2e p2_late p2_b 3 3 0.42
inv p2_b p2 6 2 0.42
starved p2e_b p2e_bst_gate p2_guard 7 7 4 "non-overlap"
inv p2_guard p2_clear 2 2 0.42

row "Selects"
inv test_en test_en_b 2 1 0.42
inv test_en_b test_en_buf 2 1 0.42
inv bit bit_b 1 0.42
inv bit_b bit_buf 2 1 0.42
nand2 p1 test_en_b p1in_b 6 2 0.42
nand2 p1 test_en_buf p1ref_b 6 2 0.42
nand2 p2 bit_buf dhi_b 6 2 0.42
nand2 p2 bit_b dlo_b 6 2 0.42

# The comparator evaluates only between the early and late ends of phase 1. Left in
# evaluation through phase 2, its latch lost its state once the adder's plates opened.
row "Comparator clock"
nor2 p1e p1_b cmp_clk 1 4 0.42

row "Boosters"
tripler p1e_b p1e_bst 14 14
tripler p1_b p1_bst 12 12
tripler p2e_b p2e_bst 14 14
tripler p2_b p2_bst 15 15
tripler p1in_b p1in_bst 14 14
tripler p1ref_b p1ref_bst 14 14
tripler dhi_b dhi_bst 13 13
tripler dlo_b dlo_bst 13 13
