// ==============================================================================
// tb_calseq.sv  sequencer against ideal cell currents
// ==============================================================================
`timescale 1ns / 1ps

module tb_calseq;
    localparam int UNARY = 15;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp_out;
    logic cal_done, data_rst_n, cmp_en, cmp_clk, sel_binary, park_binary;
    logic [UNARY-1:0] sel, park;
    logic [4*UNARY-1:0] trim;
    logic [4:0] trim_ref;

    calseq dut (.*);

    always #2 clk = !clk;

    // Cell currents in LSB
    real unary_lsb [UNARY];
    real binary_lsb, ref_lsb, offset_lsb;
    int  failures = 0;
    int  seed = 1;

    // Uniform in +/- half_width LSB
    function automatic real spread(real half_width);
        return half_width * (($urandom(seed) % 2001) / 1000.0 - 1.0);
    endfunction

    function automatic real cell_current(int k);
        return unary_lsb[k] - 1.0 + trim[4*k +: 4] / 8.0;
    endfunction

    function automatic real ref_current();
        return ref_lsb - 2.0 + trim_ref / 8.0;
    endfunction

    // Ideal comparator with an input offset, decided on the clock rise
    always @(posedge cmp_clk) begin
        real cala;
        cala = 0.0;
        if (sel_binary && park_binary) cala += binary_lsb;
        for (int k = 0; k < UNARY; k++)
            if (sel[k] && park[k]) cala += cell_current(k);
        cmp_out <= (cala + offset_lsb > ref_current());
    end

    // Bus order: a parked cell is always selected, one cell at most is parked,
    // and at each decision the parked cell is alone on CALA
    int parked, selected;

    always @(negedge clk) begin
        parked   = park_binary;
        selected = sel_binary;
        if (park_binary && !sel_binary) begin
            $display("FAIL binary group parked off the bus at %0t ns", $time);
            failures++;
        end
        for (int k = 0; k < UNARY; k++) begin
            parked   += park[k];
            selected += sel[k];
            if (park[k] && !sel[k]) begin
                $display("FAIL cell %0d parked off the bus at %0t ns", k + 1, $time);
                failures++;
            end
        end
        if (parked > 1 || selected > 2) begin
            $display("FAIL %0d cells parked and %0d selected at %0t ns", parked, selected, $time);
            failures++;
        end
    end

    always @(posedge cmp_clk) begin
        if (parked != 1 || selected != 1) begin
            $display("FAIL decision with %0d cells parked and %0d selected at %0t ns",
                     parked, selected, $time);
            failures++;
        end
    end

    // Start-up wait and settling wait of the product's defaults
    localparam real STEP_NS = 12.0;
    realtime release_time, select_time, unpark_time, done_time;

    initial begin
        @(posedge rst_n) release_time = $realtime;
        @(posedge sel_binary) select_time = $realtime;
    end

    always @(negedge park[UNARY-1]) unpark_time = $realtime;
    always @(posedge cal_done) done_time = $realtime;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        cmp_out = 1'b0;
        for (int k = 0; k < UNARY; k++) unary_lsb[k] = 16.0 + spread(0.3);
        binary_lsb = 16.0 + spread(0.15);
        ref_lsb    = 16.0 + spread(0.3);
        offset_lsb = spread(0.6);

        #13 rst_n = 1'b1;
        wait (cal_done === 1'b1);
        repeat (2) @(posedge clk);

        // Every unary cell within 1/8 LSB of the binary group, centred
        for (int k = 0; k < UNARY; k++) begin
            real error;
            error = cell_current(k) - binary_lsb;
            if (error > 0.125 + 1e-9 || error < -0.125 - 1e-9) begin
                $display("FAIL cell %0d error %f LSB code %0d", k + 1, error, trim[4*k +: 4]);
                failures++;
            end
        end
        if (data_rst_n !== 1'b1) begin
            $display("FAIL data path still in reset");
            failures++;
        end
        if (select_time - release_time < dut.WAIT_STEPS * STEP_NS
            || select_time - release_time > (dut.WAIT_STEPS + 2) * STEP_NS) begin
            $display("FAIL first selection %0.1f ns after reset release, wait of %0d steps",
                     select_time - release_time, dut.WAIT_STEPS);
            failures++;
        end
        if (dut.WAIT_STEPS != 54) begin
            $display("FAIL start-up wait of %0d steps, not the product's 54", dut.WAIT_STEPS);
            failures++;
        end
        if (done_time - unpark_time < dut.SETTLE_STEPS * STEP_NS) begin
            $display("FAIL CAL_DONE %0.1f ns after the last trim, wait of %0d steps",
                     done_time - unpark_time, dut.SETTLE_STEPS);
            failures++;
        end
        $display("ref code %0d, offset %f LSB, selected at %0.1f ns, done at %0t ns",
                 trim_ref, offset_lsb, select_time, $time);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20000 $display("FAIL time-out");
        $display("failures = 1");
        $finish;
    end
endmodule
