// tb_lna_ctrl_reset: lna_ctrl's reset test, in Icarus (four-state) (architecture: Control logic
// and power-down).
//
// The decode is static CMOS with no state, so it has no reset of its own and nothing to
// initialise at power-up: pd is its reset. What must hold is that pd high alone defines every
// output, at its off level, whatever the other inputs are, including inputs that are not driven
// yet while the supply comes up. The test holds pd high from time 0 and:
//   1. leaves band and trim undriven ('x, as a four-state simulator starts them), as at power-up;
//   2. then drives band, trim0 and trim1 through every combination of 0, 1, 'x and 'z (64).
// After each step it counts every output that is unknown ('x or 'z) and every known output that
// is not low. Prints one line per such output, then `reset_vectors = N` (65), `unknown_outputs = N`
// and `pd_off_errors = N` (known outputs that are high while pd is high).
// A two-state simulator (Verilator) can't run this test: it has no 'x or 'z.
//
// Run: iverilog -g2012 -o tb_reset.vvp rtl/tb_lna_ctrl_reset.sv rtl/lna_ctrl.sv
//      vvp -n tb_reset.vvp
module tb_lna_ctrl_reset;
    localparam int WATCHDOG = 1000;    // time steps; 65 steps of 10 take 650

    logic       band, pd;
    logic [1:0] trim;
    logic       sw, en_b0, en_b1, en_t0, en_t1, pd_b;

    lna_ctrl dut (.band, .trim, .pd, .sw, .en_b0, .en_b1, .en_t0, .en_t1, .pd_b);

    int steps, unknown_outputs, pd_off_errors;

    function automatic string out_name(input int j);
        case (j)
            0: return "sw";
            1: return "en_b0";
            2: return "en_b1";
            3: return "en_t0";
            4: return "en_t1";
            default: return "pd_b";
        endcase
    endfunction

    // Four-state level k = 0, 1, 2, 3 as 0, 1, 'x, 'z.
    function automatic logic level(input int k);
        case (k)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic check();
        logic [5:0] got;
        logic o;
        got = {sw, en_b0, en_b1, en_t0, en_t1, pd_b};
        steps++;
        for (int j = 0; j < 6; j++) begin
            o = got[5-j];
            // an explicit four-state test: Icarus 13's $isunknown of a bit-select whose index is
            // an expression (got[5-j]) reads 1 for a known bit (notes/lna_ctrl-isunknown-bit-select.md)
            if (o !== 1'b0 && o !== 1'b1) begin
                unknown_outputs++;
                $display("pd 1 band %b trim0 %b trim1 %b: %s is %b, not known", band, trim[0],
                         trim[1], out_name(j), o);
            end else if (o !== 1'b0) begin
                pd_off_errors++;
                $display("pd 1 band %b trim0 %b trim1 %b: %s is %b, not its off level 0", band,
                         trim[0], trim[1], out_name(j), o);
            end
        end
    endtask

    initial begin : watchdog
        #(WATCHDOG);
        $fatal(1, "tb_lna_ctrl_reset: not finished after %0d time steps", WATCHDOG);
    end

    initial begin : run
        steps = 0;
        unknown_outputs = 0;
        pd_off_errors = 0;
        pd = 1'b1;                      // the only input driven at power-up
        #10;
        check();
        for (int b = 0; b < 4; b++)
            for (int t0 = 0; t0 < 4; t0++)
                for (int t1 = 0; t1 < 4; t1++) begin
                    band = level(b);
                    trim[0] = level(t0);
                    trim[1] = level(t1);
                    #10;
                    check();
                end
        $display("reset_vectors = %0d", steps);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("pd_off_errors = %0d", pd_off_errors);
        $display("tb_lna_ctrl_reset: done");
        $finish;
    end
endmodule
