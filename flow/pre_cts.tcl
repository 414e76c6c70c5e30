# TritonCTS puts three buf_1 (330 pW) on the two clock sinks, which the leakage budget cannot
# carry. The clock is taken away while the tree builder runs, so both flip-flops stay on the GCLK
# wire, and post_cts.tcl brings the constraints back.
delete_clock [all_clocks]
