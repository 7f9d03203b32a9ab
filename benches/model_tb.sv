// ==============================================================================
// model_tb.sv  sequencer calibrating the real-number DAC model
// ==============================================================================
// +mode=calibrate lets rtl/calseq.sv trim the model, +mode=forced holds the
// trim codes given by +trim=HEX (60 bits) and +trim_ref=N. Both then play a
// staircase into +levels=PATH and, when +record=PATH is given, a coherent
// sine of +cycles=M cycles in +samples=N codes.
`timescale 1ns / 1ps

module model_tb;
    localparam int    UNARY      = 15;
    localparam real   PERIOD_NS  = 4.0;
    localparam int    HOLD       = 4;      // periods each staircase code is held
    localparam int    AVERAGED   = 20;     // samples averaged in each record period
    localparam int    LEAD       = 64;     // record codes played before the record
    localparam int    CAL_LIMIT  = 4000;   // periods allowed for CAL_DONE
    localparam real   PI         = 3.14159265358979;

    // --------------------------------------------------------------------------
    // Clock, reset and mode
    // --------------------------------------------------------------------------
    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #(PERIOD_NS / 2) clk = !clk;

    string mode;
    bit    forced;

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: no +mode=calibrate or +mode=forced");
        if (mode == "forced")         forced = 1;
        else if (mode == "calibrate") forced = 0;
        else $fatal(1, "model_tb: unknown mode %s", mode);
    end

    // --------------------------------------------------------------------------
    // Sequencer and model
    // --------------------------------------------------------------------------
    logic                   cmp_out, cal_done, cal_ok, seq_drstn, cmp_en, cmp_clk;
    logic                   sel_binary, park_binary;
    logic [UNARY-1:0]       sel, park;
    logic [4*UNARY-1:0]     seq_trim;
    logic [4:0]             seq_trim_ref;

    logic [4*UNARY-1:0]     forced_trim = '0;
    logic [4:0]             forced_ref  = '0;
    logic                   forced_drstn = 1'b0;

    logic [7:0]             d = 8'd0;
    real                    ioutp, ioutn;

    // no request, bias ready throughout
    calseq sequencer (
        .clk, .rst_n, .cal_req(1'b0), .bias_ready(1'b1), .cmp_out, .cal_done, .cal_ok,
        .data_rst_n(seq_drstn), .cmp_en, .cmp_clk,
        .sel, .park, .sel_binary, .park_binary, .trim(seq_trim), .trim_ref(seq_trim_ref)
    );

    dac8_model dut (
        .clk, .d,
        .data_rst_n  (forced ? forced_drstn : seq_drstn),
        .sel         (forced ? '0 : sel),
        .park        (forced ? '0 : park),
        .sel_binary  (forced ? 1'b0 : sel_binary),
        .park_binary (forced ? 1'b0 : park_binary),
        .trim        (forced ? forced_trim : seq_trim),
        .trim_ref    (forced ? forced_ref : seq_trim_ref),
        .cmp_en      (forced ? 1'b0 : cmp_en),
        .cmp_clk     (forced ? 1'b0 : cmp_clk),
        .cmp_out, .ioutp, .ioutn
    );

    // --------------------------------------------------------------------------
    // Stimulus and results
    // --------------------------------------------------------------------------
    string levels_path, record_path;
    int    cycles, samples, fd, periods;
    real   sum;

    function automatic logic [7:0] sine_code(int n);
        real value = 127.5 + 127.5 * $sin(2.0 * PI * cycles * n / samples);
        if (value < 0.0)   value = 0.0;
        if (value > 255.0) value = 255.0;
        return 8'($rtoi(value + 0.5));
    endfunction

    initial begin
        if (!$value$plusargs("levels=%s", levels_path))
            $fatal(1, "model_tb: no +levels=PATH");
        #1;

        // calibration or forced codes
        if (forced) begin
            if (!$value$plusargs("trim=%h", forced_trim) || !$value$plusargs("trim_ref=%d", forced_ref))
                $fatal(1, "model_tb: forced mode needs +trim=HEX and +trim_ref=N");
            repeat (4) @(posedge clk);
            @(negedge clk) forced_drstn = 1'b1;
        end else begin
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            periods = 0;
            while (!cal_done && periods < CAL_LIMIT) begin
                @(posedge clk);
                periods++;
            end
            if (!cal_done) begin
                $display("cal_done = 0");
                $finish;
            end
            $display("cal_done = 1");
            $display("cal_ok = %0d", cal_ok);
            $display("cal_ns = %0.1f", $realtime);
            $display("ref_code = %0d", seq_trim_ref);
            for (int k = 0; k < UNARY; k++)
                $display("trim_code_%0d = %0d", k + 1, seq_trim[4*k +: 4]);
            wait (seq_drstn);
        end

        // staircase, each code sampled at the end of its hold
        fd = $fopen(levels_path, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write %s", levels_path);
        $fdisplay(fd, "code idiff_a");
        @(negedge clk);
        for (int code = 0; code < 256; code++) begin
            d = 8'(code);
            repeat (HOLD - 1) @(negedge clk);
            #(PERIOD_NS - 0.01);
            $fdisplay(fd, "%0d %.12e", code, ioutp - ioutn);
            @(negedge clk);
        end
        $fclose(fd);

        // coherent sine, each code averaged over the period it is launched in
        if ($value$plusargs("record=%s", record_path)) begin
            if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("samples=%d", samples))
                $fatal(1, "model_tb: a record needs +cycles=M and +samples=N");
            fd = $fopen(record_path, "w");
            if (fd == 0) $fatal(1, "model_tb: cannot write %s", record_path);
            $fdisplay(fd, "index idiff_a");
            fork
                for (int n = -LEAD; n < samples; n++) begin
                    d = sine_code((n + samples) % samples);
                    @(negedge clk);
                end
                begin
                    // the code applied at a fall is launched at the next one
                    repeat (LEAD + 1) @(negedge clk);
                    for (int n = 0; n < samples; n++) begin
                        sum = 0.0;
                        for (int j = 0; j < AVERAGED; j++) begin
                            #(PERIOD_NS / AVERAGED / 2);
                            sum += ioutp - ioutn;
                            #(PERIOD_NS / AVERAGED / 2);
                        end
                        $fdisplay(fd, "%0d %.12e", n, sum / AVERAGED);
                    end
                end
            join
            $fclose(fd);
        end

        $display("model_tb_done = 1");
        $finish;
    end

endmodule
