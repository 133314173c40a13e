// tb_lna_ctrl: lna_ctrl's self-checking bench (architecture: Control logic and power-down).
//
// Reads the truth table named by the plusarg +truth=FILE (tests/cases/lna_ctrl_truth.csv), applies
// every input vector to the decode, and compares each of its six outputs against the table; the
// table itself is compared against the bench's reference model of the decode, the equations of
// the architecture (Blocks, lna_ctrl). Prints one line per wrong output, then `vectors = N` and
// `failures = N` (wrong outputs of the decode plus table entries that disagree with the model).
//
// Reading the table fails loudly ($fatal, non-zero exit): a missing file, a missing plusarg, a
// header other than the one below, a line that is not ten fields of 0 or 1 between commas, a
// vector given twice, or other than the 16 vectors each once. Lines that start with '#' are
// comments. A watchdog of simulated time ($fatal) ends the run if it goes on past its count.
// No timescale: the decode has none, and the bench's delays only order its steps.
//
// Run (Icarus):   iverilog -g2012 -o tb.vvp rtl/tb_lna_ctrl.sv rtl/lna_ctrl.sv
//                 vvp -n tb.vvp +truth=tests/cases/lna_ctrl_truth.csv
// Run (Verilator): verilator --binary -Wno-fatal --top-module tb_lna_ctrl rtl/tb_lna_ctrl.sv rtl/lna_ctrl.sv
//                 obj_dir/Vtb_lna_ctrl +truth=tests/cases/lna_ctrl_truth.csv
module tb_lna_ctrl;
    localparam int NVEC = 16;          // band, trim0, trim1, pd: every vector of four inputs
    localparam int NFIELD = 10;        // four inputs, then six outputs
    localparam string HEADER = "band,trim0,trim1,pd,sw,en_b0,en_b1,en_t0,en_t1,pd_b";
    localparam int WATCHDOG = 1000;    // time steps; 16 vectors of 10 steps each take 160

    logic       band, pd;
    logic [1:0] trim;
    logic       sw, en_b0, en_b1, en_t0, en_t1, pd_b;

    lna_ctrl dut (.band, .trim, .pd, .sw, .en_b0, .en_b1, .en_t0, .en_t1, .pd_b);

    // The reference model: the decode as the architecture writes it, outputs in the table's order
    // sw, en_b0, en_b1, en_t0, en_t1, pd_b.
    function automatic logic [5:0] model(input logic b, t0, t1, p);
        logic p_b;
        p_b = ~p;
        return {p_b & ~b, p_b & ~b, p_b & b, p_b & t0, p_b & t1, p_b};
    endfunction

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

    function automatic string chomp(input string line);
        string s;
        s = line;
        while (s.len() > 0 && (s[s.len()-1] == 8'h0a || s[s.len()-1] == 8'h0d))
            s = s.substr(0, s.len() - 2);
        return s;
    endfunction

    // One data line of the table: exactly NFIELD fields, each the character 0 or 1, joined by
    // commas; a trailing CR or LF is dropped. Returns the fields as bits (field 0 the lowest), or
    // -1 for a line that is not that.
    function automatic int parse_row(input string line);
        string s;
        int fields;
        s = chomp(line);
        fields = 0;
        if (s.len() != 2 * NFIELD - 1) return -1;
        for (int i = 0; i < s.len(); i++) begin
            if (i % 2 == 1) begin
                if (s[i] != ",") return -1;
            end else if (s[i] == "1") begin
                fields = fields | (1 << (i / 2));
            end else if (s[i] != "0") begin
                return -1;
            end
        end
        return fields;
    endfunction

    logic [5:0] expect_out[NVEC];      // the table's outputs, by vector index
    bit         seen[NVEC];
    int         order[NVEC];           // vector indices in the table's order
    int         nvec, failures;

    task automatic read_table(input string path);
        int fd, lineno, k;
        string line;
        bit header_seen;
        int row;
        logic [NFIELD-1:0] f;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb_lna_ctrl: cannot open the truth table %s", path);
        lineno = 0;
        header_seen = 0;
        nvec = 0;
        while ($fgets(line, fd) != 0) begin
            lineno++;
            if (line.len() > 0 && line[0] == "#") continue;
            if (!header_seen) begin
                if (chomp(line) != HEADER)
                    $fatal(1, "tb_lna_ctrl: %s:%0d: the header is not %s", path, lineno, HEADER);
                header_seen = 1;
                continue;
            end
            row = parse_row(line);
            if (row < 0)
                $fatal(1, "tb_lna_ctrl: %s:%0d: not ten fields of 0 or 1: %s", path, lineno,
                       chomp(line));
            f = row[NFIELD-1:0];
            k = f[0] + 2 * f[1] + 4 * f[2] + 8 * f[3];     // band + 2 trim0 + 4 trim1 + 8 pd
            if (seen[k])
                $fatal(1, "tb_lna_ctrl: %s:%0d: vector band %0d trim0 %0d trim1 %0d pd %0d given twice",
                       path, lineno, f[0], f[1], f[2], f[3]);
            seen[k] = 1;
            expect_out[k] = {f[4], f[5], f[6], f[7], f[8], f[9]};
            order[nvec] = k;
            nvec++;
        end
        $fclose(fd);
        if (!header_seen) $fatal(1, "tb_lna_ctrl: %s: no header line", path);
        if (nvec != NVEC)
            $fatal(1, "tb_lna_ctrl: %s: %0d vectors, not the %0d of four inputs each once", path,
                   nvec, NVEC);
    endtask

    initial begin : watchdog
        #(WATCHDOG);
        $fatal(1, "tb_lna_ctrl: not finished after %0d time steps", WATCHDOG);
    end

    initial begin : run
        string path;
        logic [5:0] got, want, ref_out;
        logic [3:0] k;
        if (!$value$plusargs("truth=%s", path))
            $fatal(1, "tb_lna_ctrl: no +truth=FILE (the truth table) given");
        read_table(path);
        failures = 0;
        for (int n = 0; n < nvec; n++) begin
            k = 4'(order[n]);
            {pd, trim[1], trim[0], band} = k;
            #10;                         // a combinational decode with no delays: settled at once
            got = {sw, en_b0, en_b1, en_t0, en_t1, pd_b};
            want = expect_out[k];
            ref_out = model(band, trim[0], trim[1], pd);
            for (int j = 0; j < 6; j++) begin
                if (got[5-j] !== want[5-j]) begin
                    failures++;
                    $display("vector band %0d trim0 %0d trim1 %0d pd %0d: %s is %b, the table says %b",
                             band, trim[0], trim[1], pd, out_name(j), got[5-j], want[5-j]);
                end
                if (want[5-j] !== ref_out[5-j]) begin
                    failures++;
                    $display("vector band %0d trim0 %0d trim1 %0d pd %0d: the table says %s %b, the reference model %b",
                             band, trim[0], trim[1], pd, out_name(j), want[5-j], ref_out[5-j]);
                end
            end
        end
        $display("vectors = %0d", nvec);
        $display("failures = %0d", failures);
        $display("tb_lna_ctrl: done");
        $finish;
    end
endmodule
