// ==============================================================================
// tb_calseq_reset.sv  sequencer reset and request at eight offsets
// ==============================================================================
`timescale 1ns / 1ps

module tb_calseq_reset;
    localparam int  UNARY             = 15;
    localparam int  OFFSETS           = 8;
    localparam int  WIDTH             = 7 + 2 * UNARY + 4 * UNARY + 5;
    localparam int  WINDOWS           = 2;         // power-on, then request
    localparam int  SAMPLES           = 1400;      // half periods from the first sample
    localparam real PERIOD_NS         = 4.0;
    localparam real ASSERT_NS         = 9.3;
    localparam real RISE_NS           = 42.0;      // a CLK rise, ahead of every release
    localparam real REQUEST_NS        = 2850.0;    // a CLK rise, after every CAL_DONE
    localparam real REQUEST_WIDTH_NS  = 40.0;
    localparam real RECORD_NS         = 41.0;      // first sample, ahead of every release
    localparam real RECORD_REQUEST_NS = 2849.0;    // first sample, ahead of every request

    // The clock starts after reset is asserted, so a register without a reset
    // is still unknown then rather than cleared by an optimistic X branch.
    logic clk = 1'b0;
    bit   running = 0;

    always #(PERIOD_NS / 2) clk = running && !clk;

    int failures = 0;
    int unknown_outputs = 0;

    // ==========================================================================
    // Eight sequencers, one release offset each
    // ==========================================================================
    logic [OFFSETS-1:0] rst_n = '1;
    logic [OFFSETS-1:0] cal_req = '0;
    logic               bias_ready = 1'b1;
    logic [WIDTH-1:0]   outputs [OFFSETS];
    logic [WIDTH-1:0]   unknown [OFFSETS];
    logic [WIDTH-1:0]   record  [WINDOWS][OFFSETS][SAMPLES];

    // Fixed cell currents in LSB, the same for every instance
    function automatic real cell_lsb(int k, logic [3:0] code);
        return 15.0 + 0.04 * ((7 * k) % 11 - 5) + code / 8.0;
    endfunction

    function automatic real ref_lsb(logic [4:0] code);
        return 14.0 + 0.07 + code / 8.0;
    endfunction

    localparam real GROUP_LSB  = 16.03;
    localparam real OFFSET_LSB = 0.21;

    for (genvar i = 0; i < OFFSETS; i++) begin : unit
        logic               cmp_out = 1'b0;
        logic               cal_done, cal_ok, data_rst_n, cmp_en, cmp_clk, sel_binary, park_binary;
        logic [UNARY-1:0]   sel, park;
        logic [4*UNARY-1:0] trim;
        logic [4:0]         trim_ref;

        calseq dut (
            .clk         (clk),
            .rst_n       (rst_n[i]),
            .cal_req     (cal_req[i]),
            .bias_ready  (bias_ready),
            .cmp_out     (cmp_out),
            .cal_done    (cal_done),
            .cal_ok      (cal_ok),
            .data_rst_n  (data_rst_n),
            .cmp_en      (cmp_en),
            .cmp_clk     (cmp_clk),
            .sel         (sel),
            .park        (park),
            .sel_binary  (sel_binary),
            .park_binary (park_binary),
            .trim        (trim),
            .trim_ref    (trim_ref)
        );

        initial begin
            #(RISE_NS + (i + 0.5) * PERIOD_NS / OFFSETS) rst_n[i] = 1'b1;
            #(REQUEST_NS - RISE_NS) cal_req[i] = 1'b1;
            #(REQUEST_WIDTH_NS) cal_req[i] = 1'b0;
        end

        assign outputs[i] = {cal_done, cal_ok, data_rst_n, cmp_en, cmp_clk, sel_binary, park_binary,
                             sel, park, trim, trim_ref};

        // Ideal comparator, decided on its clock rise
        always @(posedge cmp_clk) begin
            real cala;
            cala = OFFSET_LSB;
            if (sel_binary && park_binary) cala += GROUP_LSB;
            for (int k = 0; k < UNARY; k++)
                if (sel[k] && park[k]) cala += cell_lsb(k, trim[4*k +: 4]);
            cmp_out <= (cala > ref_lsb(trim_ref));
        end
    end

    // ==========================================================================
    // Unknown outputs once reset is asserted
    // ==========================================================================
    bit checking = 0;

    task automatic check_known();
        for (int i = 0; i < OFFSETS; i++)
            if ($isunknown(outputs[i]))
                for (int b = 0; b < WIDTH; b++)
                    if ($isunknown(outputs[i][b])) unknown[i][b] = 1'b1;
    endtask

    always @(clk) if (checking) begin
        #1;
        check_known();
    end

    // ==========================================================================
    // Output records, one sample a half period
    // ==========================================================================
    int sample [WINDOWS] = '{0, 0};

    for (genvar w = 0; w < WINDOWS; w++) begin : window
        initial begin
            #(w == 0 ? RECORD_NS : RECORD_REQUEST_NS);
            forever begin
                for (int i = 0; i < OFFSETS; i++) record[w][i][sample[w]] = outputs[i];
                sample[w]++;
                if (sample[w] == SAMPLES) break;
                #(PERIOD_NS / 2);
            end
        end
    end

    // First sample that leaves the values held before the release or request
    function automatic int first_change(int w, int i);
        for (int n = 1; n < SAMPLES; n++)
            if (record[w][i][n] !== record[w][i][0]) return n;
        return -1;
    endfunction

    // ==========================================================================
    // Sequence
    // ==========================================================================
    initial begin
        int    start [OFFSETS];
        int    shift, length;
        string what;

        for (int i = 0; i < OFFSETS; i++) unknown[i] = '0;

        // Outputs are unknown until the first reset, which must clear them at once
        #(ASSERT_NS);
        rst_n = '0;
        checking = 1;
        #0.01 check_known();
        running = 1;

        wait (sample[WINDOWS-1] == SAMPLES);

        for (int i = 0; i < OFFSETS; i++)
            for (int b = 0; b < WIDTH; b++) unknown_outputs += unknown[i][b];

        for (int w = 0; w < WINDOWS; w++) begin
            what = (w == 0) ? "release" : "request";
            for (int i = 0; i < OFFSETS; i++) begin
                start[i] = first_change(w, i);
                if (start[i] < 0) begin
                    $display("FAIL %s offset %0d: outputs never change", what, i);
                    failures++;
                end else if (record[w][i][SAMPLES-1][WIDTH-1] !== 1'b1) begin
                    $display("FAIL %s offset %0d: no CAL_DONE in the record", what, i);
                    failures++;
                end else if (w > 0 && record[w][i][SAMPLES-1] !== record[0][i][SAMPLES-1]) begin
                    $display("FAIL offset %0d: codes or CAL_OK after the request differ from power-on", i);
                    failures++;
                end
            end

            // Every sequence equals the first one, moved by whole periods
            for (int i = 1; i < OFFSETS; i++) if (start[i] >= 0 && start[0] >= 0) begin
                shift  = start[i] - start[0];
                length = SAMPLES - (start[i] > start[0] ? start[i] : start[0]);
                if (shift % 2 != 0) begin
                    $display("FAIL %s offset %0d: sequence moved by %0d half periods", what, i, shift);
                    failures++;
                end else
                    for (int n = 0; n < length; n++)
                        if (record[w][i][start[i] + n] !== record[w][0][start[0] + n]) begin
                            $display("FAIL %s offset %0d: sample %0d differs from offset 0", what, i, n);
                            failures++;
                            break;
                        end
                $display("%s offset %0d (%0.2f ns after the rise): moved by %0d periods",
                         what, i, (i + 0.5) * PERIOD_NS / OFFSETS, shift / 2);
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
