// lna_ctrl: the control decode of piano-tank (architecture: Control logic and power-down).
// Static CMOS with no state: every output follows band, trim and pd, and nothing needs a reset.
// While pd is high every output is at its off level (low), whatever the other inputs are, so the
// bias, the sinks and the band switch are all off in power-down.
module lna_ctrl (
    input  logic       band,    // 0 = 1.85 GHz (switched capacitor in), 1 = 2.45 GHz
    input  logic [1:0] trim,    // static feedback-gm trim code, trim[1] the heavier bit
    input  logic       pd,      // 1 = power-down
    output logic       sw,      // band switch's gate: on in band 0
    output logic       en_b0,   // band 0's base sink
    output logic       en_b1,   // band 1's base sink
    output logic       en_t0,   // trim sink 1x
    output logic       en_t1,   // trim sink 2x
    output logic       pd_b     // power-down, active low, to the bias block
);
    assign pd_b  = ~pd;
    assign sw    = pd_b & ~band;
    assign en_b0 = pd_b & ~band;
    assign en_b1 = pd_b &  band;
    assign en_t0 = pd_b &  trim[0];
    assign en_t1 = pd_b &  trim[1];
endmodule
