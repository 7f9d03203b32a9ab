// ==============================================================================
// tb_calseq.sv  sequencer driving the real-number DAC model
// ==============================================================================
`timescale 1ns / 1ps

// Built twice from this file: with WRITE_PARAMS = 1 it only writes the model's
// parameter file and stops, because the model reads that file at time 0 and an
// initial block here could run after the model's.
module tb_calseq #(
    parameter bit WRITE_PARAMS = 0
);
    localparam int  UNARY     = 15;
    localparam int  LINES     = UNARY + 1;      // unary cells, then the binary group
    localparam real PERIOD_NS = 4.0;
    localparam real STEP_NS   = 12.0;
    localparam real LSB_UA    = 10.0;
    localparam int  SEARCH_STEPS = 6 + 5 * UNARY + 1;  // handovers, decisions and the release

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               cal_req = 1'b0;
    logic               bias_ready = 1'b1;
    logic [7:0]         d = 8'd0;
    logic               cmp_out;
    logic               cal_done, cal_ok, data_rst_n, cmp_en, cmp_clk, sel_binary, park_binary;
    logic [UNARY-1:0]   sel, park;
    logic [4*UNARY-1:0] trim;
    logic [4:0]         trim_ref;

    real                outp_ua, outn_ua;

    calseq dut (.*);

    always #(PERIOD_NS / 2) clk = !clk;

    int failures = 0;

    task automatic fail(string message);
        $display("FAIL %s at %0.2f ns", message, $realtime);
        failures++;
    endtask

    // ==========================================================================
    // Seeded draws of the model's parameters (uA)
    // ==========================================================================
    int  seed = 1;
    real cell_ua [UNARY];
    real trim_ua [UNARY][4];
    real ref_ua;
    real trimref_ua [5];
    real binary_ua [4];
    real bx_ua, keep_p_ua, keep_n_ua, offset_ua;
    event currents_changed;
    real step_delay_ns, step_tau_ns, glitch_on_fc, glitch_off_fc, zout16_kohm, op_drop_mv;

    // The comparator is noiseless here, so that every decision and trim code
    // can be checked exactly; the model bench draws the noise.
    real noise_ua = 0.0;

    // Uniform in +/- half_width
    function automatic real spread(real half_width);
        int unsigned draw;
        draw = $random(seed);
        return half_width * ((draw % 20001) / 10000.0 - 1.0);
    endfunction

    task automatic draw_parameters();
        for (int k = 0; k < UNARY; k++) begin
            cell_ua[k] = 15.0 * LSB_UA + spread(3.0);
            for (int b = 0; b < 4; b++)
                trim_ua[k][b] = LSB_UA / 8.0 * (1 << b) * (1.0 + spread(0.02));
        end
        ref_ua = 14.0 * LSB_UA + spread(3.0);
        for (int b = 0; b < 5; b++)
            trimref_ua[b] = LSB_UA / 8.0 * (1 << b) * (1.0 + spread(0.02));
        for (int b = 0; b < 4; b++)
            binary_ua[b] = LSB_UA * (1 << b) * (1.0 + spread(0.01));
        bx_ua     = LSB_UA * (1.0 + spread(0.02));
        keep_p_ua = 150.0 * (1.0 + spread(0.05));
        keep_n_ua = 150.0 * (1.0 + spread(0.05));
        offset_ua = spread(0.6 * LSB_UA);

        step_delay_ns = 0.30 + spread(0.10);
        step_tau_ns   = 0.25 + spread(0.05);
        glitch_on_fc  = 2.0 + spread(1.0);
        glitch_off_fc = 2.0 + spread(1.0);
        zout16_kohm   = 2000.0 + spread(500.0);
        op_drop_mv    = 70.0 + spread(10.0);
    endtask

    task automatic write_parameters(string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        for (int k = 0; k < UNARY; k++) begin
            $fdisplay(file, "cell%0d_ua = %.6f", k + 1, cell_ua[k]);
            for (int b = 0; b < 4; b++)
                $fdisplay(file, "trim%0d_%0d_ua = %.6f", k + 1, b, trim_ua[k][b]);
        end
        $fdisplay(file, "ref_ua = %.6f", ref_ua);
        for (int b = 0; b < 5; b++)
            $fdisplay(file, "trimref_%0d_ua = %.6f", b, trimref_ua[b]);
        $fdisplay(file, "binary8_ua = %.6f", binary_ua[3]);
        $fdisplay(file, "binary4_ua = %.6f", binary_ua[2]);
        $fdisplay(file, "binary2_ua = %.6f", binary_ua[1]);
        $fdisplay(file, "binary1_ua = %.6f", binary_ua[0]);
        $fdisplay(file, "bx_ua = %.6f", bx_ua);
        $fdisplay(file, "keep_p_ua = %.6f", keep_p_ua);
        $fdisplay(file, "keep_n_ua = %.6f", keep_n_ua);
        $fdisplay(file, "keep_shift_ua = 0");
        $fdisplay(file, "excess_ppm = 0");
        $fdisplay(file, "offset_ua = %.6f", offset_ua);
        $fdisplay(file, "noise_ua = %.6f", noise_ua);
        $fdisplay(file, "step_delay_ns = %.6f", step_delay_ns);
        $fdisplay(file, "step_tau_ns = %.6f", step_tau_ns);
        $fdisplay(file, "glitch_on_fc = %.6f", glitch_on_fc);
        $fdisplay(file, "glitch_off_fc = %.6f", glitch_off_fc);
        $fdisplay(file, "zout16_kohm = %.6f", zout16_kohm);
        $fdisplay(file, "op_drop_mv = %.6f", op_drop_mv);
        $fclose(file);
    endtask

    // ==========================================================================
    // Model
    // ==========================================================================
    if (!WRITE_PARAMS) begin : dac
        dac8_model model (
            .clk         (clk),
            .d           (d),
            .data_rst_n  (data_rst_n),
            .sel         (sel),
            .park        (park),
            .sel_binary  (sel_binary),
            .park_binary (park_binary),
            .trim        (trim),
            .trim_ref    (trim_ref),
            .cmp_en      (cmp_en),
            .cmp_clk     (cmp_clk),
            .cmp_out     (cmp_out)
        );

        always @(model.ioutp) outp_ua = model.ioutp * 1e6;
        always @(model.ioutn) outn_ua = model.ioutn * 1e6;

        // A cell moved on the bench is moved in the model too
        always @(currents_changed) begin
            for (int k = 0; k < UNARY; k++) model.unit_a[k] = 1e-6 * cell_ua[k];
            model.ref_a = 1e-6 * ref_ua;
        end
    end

    // ==========================================================================
    // Currents at the present trim codes (uA)
    // ==========================================================================
    function automatic real cell_current(int k, logic [3:0] code);
        real current;
        current = cell_ua[k];
        for (int b = 0; b < 4; b++) if (code[b]) current += trim_ua[k][b];
        return current;
    endfunction

    function automatic real ref_current(logic [4:0] code);
        real current;
        current = ref_ua;
        for (int b = 0; b < 5; b++) if (code[b]) current += trimref_ua[b];
        return current;
    endfunction

    function automatic real group_current();
        return binary_ua[0] + binary_ua[1] + binary_ua[2] + binary_ua[3] + bx_ua;
    endfunction

    // Largest step between adjacent codes, the resolution a search can reach
    function automatic real cell_resolution(int k);
        real worst = 0.0;
        for (int code = 1; code < 16; code++)
            if (cell_current(k, code) - cell_current(k, code - 1) > worst)
                worst = cell_current(k, code) - cell_current(k, code - 1);
        return worst;
    endfunction

    function automatic real ref_resolution();
        real worst = 0.0;
        for (int code = 1; code < 32; code++)
            if (ref_current(code) - ref_current(code - 1) > worst)
                worst = ref_current(code) - ref_current(code - 1);
        return worst;
    endfunction

    // ==========================================================================
    // Bus order at every CLK fall
    // ==========================================================================
    int parked, selected;

    always @(negedge clk) if (rst_n) begin
        parked   = park_binary;
        selected = sel_binary;
        if (park_binary && !sel_binary) fail("binary group parked off the bus");
        for (int k = 0; k < UNARY; k++) begin
            parked   += park[k];
            selected += sel[k];
            if (park[k] && !sel[k]) fail($sformatf("cell %0d parked off the bus", k + 1));
        end
        if (parked > 1 || selected > 2)
            fail($sformatf("%0d cells parked and %0d selected", parked, selected));
        if (data_rst_n && !cal_done) fail("data path out of reset before CAL_DONE");
    end

    always @(posedge cmp_clk)
        if (parked != 1 || selected != 1)
            fail($sformatf("decision with %0d cells parked and %0d selected", parked, selected));

    // ==========================================================================
    // Handover: sel one cycle before park, park released one cycle before sel
    // ==========================================================================
    int          cycle = 0;
    int          sel_rise [LINES], park_rise [LINES], park_fall [LINES], sel_fall [LINES];
    realtime     leave_time [LINES], return_time [LINES];
    real         outn_before [LINES], outn_parked [LINES], outn_settled;
    logic [LINES-1:0] sel_last, park_last;

    task automatic clear_handover();
        for (int k = 0; k < LINES; k++) begin
            sel_rise[k]  = -1;
            park_rise[k] = -1;
            park_fall[k] = -1;
            sel_fall[k]  = -1;
        end
        sel_last  = '0;
        park_last = '0;
    endtask

    task automatic mark(inout int event_cycle, input string what, input int k);
        if (event_cycle >= 0)
            fail($sformatf("%s of line %0d twice in one calibration", what, k + 1));
        event_cycle = cycle;
    endtask

    always @(posedge clk) if (rst_n) begin
        logic [LINES-1:0] sel_now, park_now;
        #0.5;
        cycle++;
        sel_now  = {sel_binary, sel};
        park_now = {park_binary, park};
        for (int k = 0; k < LINES; k++) begin
            if (sel_now[k] && !sel_last[k])   mark(sel_rise[k], "sel rise", k);
            if (park_now[k] && !park_last[k]) begin
                mark(park_rise[k], "park rise", k);
                leave_time[k]  = $realtime - 0.5;
                outn_before[k] = outn_settled;
            end
            if (!park_now[k] && park_last[k]) begin
                mark(park_fall[k], "park fall", k);
                return_time[k] = $realtime - 0.5;
                outn_parked[k] = outn_settled;
            end
            if (!sel_now[k] && sel_last[k])   mark(sel_fall[k], "sel fall", k);
        end
        sel_last  = sel_now;
        park_last = park_now;
    end

    // OUTN between park edges, for the step size
    always @(negedge clk) begin
        #0.1;
        outn_settled = outn_ua;
    end

    task automatic check_handover();
        for (int k = 0; k < LINES; k++) begin
            if (sel_rise[k] < 0 || park_rise[k] < 0 || park_fall[k] < 0 || sel_fall[k] < 0)
                fail($sformatf("line %0d missed a select or park edge", k + 1));
            else begin
                if (park_rise[k] - sel_rise[k] != 1)
                    fail($sformatf("line %0d parked %0d cycles after its select",
                                   k + 1, park_rise[k] - sel_rise[k]));
                if (sel_fall[k] - park_fall[k] != 1)
                    fail($sformatf("line %0d deselected %0d cycles after its park release",
                                   k + 1, sel_fall[k] - park_fall[k]));
            end
        end
    endtask

    // ==========================================================================
    // Decisions: REF keeps a bit when CALA wins, a unary cell when CALB wins
    // ==========================================================================
    int decisions [LINES];

    task automatic clear_decisions();
        for (int k = 0; k < LINES; k++) decisions[k] = 0;
    endtask

    function automatic int lowest_bit(logic [4:0] value);
        for (int b = 0; b < 5; b++) if (value[b]) return b;
        return -1;
    endfunction

    always @(posedge clk) if (rst_n && cmp_clk === 1'b1) begin
        logic       decision, keep, is_ref;
        int         line, bit_index;
        logic [4:0] trial, decided, expected, applied;

        // Values the sequencer samples at this edge
        decision = cmp_out;
        is_ref   = park_binary;
        line     = UNARY;
        trial    = trim_ref;
        for (int k = 0; k < UNARY; k++)
            if (park[k]) begin
                line  = k;
                trial = {1'b0, trim[4*k +: 4]};
            end
        bit_index = lowest_bit(trial);
        keep      = is_ref ? decision : !decision;
        decided   = keep ? trial : trial & ~(5'd1 << bit_index);
        if (bit_index > 0)    expected = decided | (5'd1 << (bit_index - 1));
        else if (is_ref)      expected = (decided == 5'd31) ? decided : decided + 5'd1;
        else                  expected = decided;
        decisions[line]++;

        #0.5;
        applied = is_ref ? trim_ref : {1'b0, trim[4*line +: 4]};
        if (bit_index < 0)
            fail($sformatf("decision on line %0d with an empty trial", line + 1));
        else if (bit_index > 0 && applied[bit_index] != keep)
            fail($sformatf("line %0d bit %0d %s on a decision of %b", line + 1,
                           bit_index, keep ? "dropped" : "kept", decision));
        else if (bit_index == 0 && is_ref && applied != expected)
            fail($sformatf("REF ends at code %0d after its search gave %0d", applied, decided));
        else if (applied != expected)
            fail($sformatf("line %0d trim %0d after trial %0d, expected %0d",
                           line + 1, applied, trial, expected));
    end

    task automatic check_decisions();
        if (decisions[UNARY] != 5) fail($sformatf("%0d REF decisions", decisions[UNARY]));
        for (int k = 0; k < UNARY; k++)
            if (decisions[k] != 4) fail($sformatf("%0d decisions on cell %0d", decisions[k], k + 1));
    endtask

    // ==========================================================================
    // Waits and the data path reset
    // ==========================================================================
    realtime release_time, select_time, unpark_time, done_time, fall_time;
    realtime enable_time, done_fall_time, ok_fall_time, drstn_fall_time, drstn_rise_time;
    realtime group_park_time;
    bit      lead_checked = 1;

    always @(posedge rst_n) release_time = $realtime;
    always @(posedge sel_binary) select_time = $realtime;
    always @(posedge park_binary) group_park_time = $realtime;
    always @(negedge park[UNARY-1]) unpark_time = $realtime;
    always @(posedge cal_done) done_time = $realtime;
    always @(negedge cal_done) done_fall_time = $realtime;
    always @(negedge cal_ok) ok_fall_time = $realtime;
    always @(negedge data_rst_n) drstn_fall_time = $realtime;
    always @(negedge clk) fall_time = $realtime;

    always @(posedge data_rst_n) begin
        drstn_rise_time = $realtime;
        if (cal_done !== 1'b1) fail("data path released without CAL_DONE");
        if (clk !== 1'b0 || fall_time != $realtime) fail("data path released off a CLK fall");
    end

    always @(cal_ok) if (cal_ok === 1'b1 && cal_done !== 1'b1) fail("CAL_OK high without CAL_DONE");

    // The comparator needs 20 ns from its enable to its first decision
    always @(posedge cmp_en) begin
        enable_time  = $realtime;
        lead_checked = 0;
    end

    always @(posedge cmp_clk) if (!lead_checked) begin
        if ($realtime - enable_time < 20.0)
            fail($sformatf("first comparator clock %0.1f ns after its enable", $realtime - enable_time));
        lead_checked = 1;
    end

    // start: reset release, or the bias rise that the wait counted from
    task automatic check_waits(realtime start);
        if (dut.WAIT_STEPS != 54)
            fail($sformatf("start-up wait of %0d steps, not the product's 54", dut.WAIT_STEPS));
        if (select_time - start < dut.WAIT_STEPS * STEP_NS
            || select_time - start > (dut.WAIT_STEPS + 2) * STEP_NS)
            fail($sformatf("first selection %0.1f ns after the start of the wait", select_time - start));
        check_search_time();
    endtask

    task automatic check_search_time();
        if (done_time - unpark_time < dut.SETTLE_STEPS * STEP_NS)
            fail($sformatf("CAL_DONE %0.1f ns after the last trim", done_time - unpark_time));
        if (done_time - select_time != (SEARCH_STEPS + dut.SETTLE_STEPS) * STEP_NS)
            fail($sformatf("CAL_DONE %0.1f ns after the first selection", done_time - select_time));
    endtask

    // ==========================================================================
    // Data path at code 0 while CAL_DONE is low
    // ==========================================================================
    if (!WRITE_PARAMS) begin : code_zero
        always @(negedge clk) if (cal_done === 1'b0) begin
            if (dac.model.registered !== 8'd0 || dac.model.launched !== 8'd0)
                fail($sformatf("data path at code %0d while CAL_DONE is low", dac.model.launched));
            if ($realtime - done_fall_time > PERIOD_NS && abs(outp_ua - keep_p_ua) > 0.5 * LSB_UA)
                fail($sformatf("OUTP %0.2f uA while CAL_DONE is low, code 0 gives %0.2f",
                               outp_ua, keep_p_ua));
        end
    end

    // ==========================================================================
    // Gated registers hold from CAL_DONE to the next reset or request
    // ==========================================================================
    // The value is taken at the first CLK fall after CAL_DONE, once every
    // register of that edge has been written.
    localparam int GATED_WIDTH = 2 + 3 + 7 + 5 + 3 + 5 + 1 + 2 * UNARY + 2 + 1 + 4 * UNARY + 5 + 1
                                 + 1 + 1 + 1;

    logic [GATED_WIDTH-1:0] gated_now, gated_held;
    bit                     holding = 0;

    assign gated_now = {dut.phase, dut.state, dut.wait_count, dut.unit, dut.bit_index, dut.code,
                        dut.cmp_en, dut.sel, dut.park, dut.sel_binary, dut.park_binary,
                        dut.cmp_clk, dut.trim, dut.trim_ref, dut.cal_done,
                        dut.cal_ok, dut.range_end, dut.bias_lost};

    // A rise of the gated clock after CAL_DONE is allowed only to take a request
    always @(posedge dut.gated_clk) if (rst_n && cal_done === 1'b1) begin
        #0.1;
        if (cal_done !== 1'b0) fail("sequencer clock rises after CAL_DONE without taking a request");
    end

    always @(negedge clk) begin
        if (!rst_n || cal_done !== 1'b1) holding = 0;
        else if (!holding) begin
            gated_held = gated_now;
            holding    = 1;
        end else if (gated_now !== gated_held)
            fail("gated register changes after CAL_DONE");
    end

    // ==========================================================================
    // Trims of the cells not yet searched hold through a requested calibration
    // ==========================================================================
    bit                 watching = 0;
    logic [LINES-1:0]   searched;
    logic [4*UNARY-1:0] trim_before;
    logic [4:0]         trim_ref_before;

    task automatic start_watch();
        trim_before     = trim;
        trim_ref_before = trim_ref;
        searched        = '0;
        watching        = 1;
    endtask

    always @(clk) if (watching) begin
        #0.5;
        if (watching) begin
            if (park_binary) searched[UNARY] = 1'b1;
            if (!searched[UNARY] && trim_ref !== trim_ref_before)
                fail($sformatf("REF trim %0d before its search, was %0d", trim_ref, trim_ref_before));
            for (int k = 0; k < UNARY; k++) begin
                if (park[k]) searched[k] = 1'b1;
                if (!searched[k] && trim[4*k +: 4] !== trim_before[4*k +: 4])
                    fail($sformatf("cell %0d trim %0d before its search, was %0d", k + 1,
                                   trim[4*k +: 4], trim_before[4*k +: 4]));
            end
        end
    end

    // ==========================================================================
    // Trim result: every unary cell on B + 1
    // ==========================================================================
    real worst_error_lsb;

    // A cell moved out of its range (edge_cell) must end at the code given
    task automatic check_cells(int edge_cell = -1, logic [3:0] edge_code = 4'd0);
        real target, error, resolution_ref;
        target          = group_current();
        resolution_ref  = ref_resolution();
        worst_error_lsb = 0.0;
        if (trim_ref == 5'd0 || trim_ref == 5'd1 || trim_ref == 5'd31)
            fail($sformatf("REF at end code %0d", trim_ref));
        for (int k = 0; k < UNARY; k++) begin
            if (k == edge_cell) begin
                if (trim[4*k +: 4] !== edge_code)
                    fail($sformatf("cell %0d moved out of range ends at code %0d, not %0d",
                                   k + 1, trim[4*k +: 4], edge_code));
                continue;
            end
            error = cell_current(k, trim[4*k +: 4]) - target;
            if (error / LSB_UA > worst_error_lsb || -error / LSB_UA > worst_error_lsb)
                worst_error_lsb = error < 0 ? -error / LSB_UA : error / LSB_UA;
            if (error >= resolution_ref + 1e-6 || error <= -cell_resolution(k) - 1e-6)
                fail($sformatf("cell %0d at %0.4f LSB from B + 1, code %0d",
                               k + 1, error / LSB_UA, trim[4*k +: 4]));
            if (trim[4*k +: 4] == 4'd0 || trim[4*k +: 4] == 4'd15)
                fail($sformatf("cell %0d at end code %0d", k + 1, trim[4*k +: 4]));
        end
    endtask

    // ==========================================================================
    // Data path after CAL_DONE
    // ==========================================================================
    function automatic real level_p_ua(logic [7:0] code);
        real current;
        current = keep_p_ua;
        for (int k = 0; k < UNARY; k++)
            if (k < code[7:4]) current += cell_current(k, trim[4*k +: 4]);
        for (int b = 0; b < 4; b++) if (code[b]) current += binary_ua[b];
        return current;
    endfunction

    function automatic real level_n_ua(logic [7:0] code);
        real current;
        current = keep_n_ua + bx_ua;
        for (int k = 0; k < UNARY; k++)
            if (k >= code[7:4]) current += cell_current(k, trim[4*k +: 4]);
        for (int b = 0; b < 4; b++) if (!code[b]) current += binary_ua[b];
        return current;
    endfunction

    // A code is applied at a CLK fall, registered on the next rise and must
    // reach the outputs at the fall after, half a period from that rise.
    task automatic play_code(logic [7:0] code, logic [7:0] previous);
        real tolerance = 0.5 * LSB_UA;
        @(negedge clk) d = code;
        @(posedge clk);
        #(PERIOD_NS / 2 - 0.1);
        if (abs(outp_ua - level_p_ua(previous)) > tolerance
            || abs(outn_ua - level_n_ua(previous)) > tolerance)
            fail($sformatf("code %0d at the outputs before its launching fall", code));
        #0.1;
        @(posedge clk);
        if (abs(outp_ua - level_p_ua(code)) >= abs(outp_ua - level_p_ua(previous)))
            fail($sformatf("code %0d not at OUTP half a period after its registering rise", code));
        repeat (2) @(posedge clk);
        #(-0.1 + PERIOD_NS / 2);
        if (abs(outp_ua - level_p_ua(code)) > tolerance
            || abs(outn_ua - level_n_ua(code)) > tolerance)
            fail($sformatf("code %0d: OUTP %0.2f uA against %0.2f, OUTN %0.2f uA against %0.2f",
                           code, outp_ua, level_p_ua(code), outn_ua, level_n_ua(code)));
    endtask

    localparam logic [79:0] CODES = {8'd255, 8'd0, 8'd128, 8'd127, 8'd16,
                                     8'd15, 8'd1, 8'd240, 8'd85, 8'd170};

    task automatic play_codes(int count);
        logic [7:0] previous = 8'd0;
        for (int i = 9; i > 9 - count; i--) begin
            play_code(CODES[8*i +: 8], previous);
            previous = CODES[8*i +: 8];
        end
    endtask

    function automatic real abs(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ==========================================================================
    // Reset values
    // ==========================================================================
    task automatic check_reset_values();
        if (sel !== '0 || park !== '0 || sel_binary !== 1'b0 || park_binary !== 1'b0
            || trim !== {UNARY{4'd8}} || trim_ref !== 5'd16 || cmp_en !== 1'b0
            || cmp_clk !== 1'b0 || cal_done !== 1'b0 || cal_ok !== 1'b0 || data_rst_n !== 1'b0)
            fail("outputs not at their reset values during reset");
    endtask

    // RST_N held low for hold_ns, with the reset values checked at its fall
    // and at its end
    task automatic hold_reset(real hold_ns);
        rst_n = 1'b0;
        #0.05 check_reset_values();
        #(hold_ns);
        check_reset_values();
    endtask

    // A reset, then a power-on calibration that must repeat the codes
    task automatic reset_and_power_on(real hold_ns, logic [4*UNARY-1:0] trim_expected,
                                      logic [4:0] trim_ref_expected, string codes_case,
                                      string ok_case);
        hold_reset(hold_ns);
        power_on_again(trim_expected, trim_ref_expected, codes_case, ok_case);
    endtask

    // A power-on calibration from reset that must repeat the first one's codes
    task automatic power_on_again(logic [4*UNARY-1:0] trim_expected, logic [4:0] trim_ref_expected,
                                  string codes_case, string ok_case);
        start_calibration();
        rst_n = 1'b1;
        wait_result();

        check_cells();
        check_sequence();
        check_waits(release_time);
        check_codes(trim_expected, trim_ref_expected, codes_case);
        check_ok(1'b1, ok_case);
    endtask

    // ==========================================================================
    // Calibration steps
    // ==========================================================================
    task automatic start_calibration();
        clear_handover();
        clear_decisions();
    endtask

    task automatic wait_result();
        wait (cal_done === 1'b1);
        wait (data_rst_n === 1'b1);
        repeat (2) @(posedge clk);
    endtask

    task automatic check_sequence();
        check_handover();
        check_decisions();
    endtask

    task automatic check_codes(logic [4*UNARY-1:0] trim_expected, logic [4:0] trim_ref_expected,
                               string what);
        if (trim !== trim_expected || trim_ref !== trim_ref_expected)
            fail($sformatf("trim codes of %s differ from those of the power-on calibration", what));
    endtask

    task automatic check_ok(logic expected, string what);
        if (cal_ok !== expected) fail($sformatf("CAL_OK %b after %s", cal_ok, what));
    endtask

    // Raises CAL_REQ at offset ns after a CLK rise, for width ns
    realtime request_time;

    task automatic pulse_request(real offset, real width);
        @(posedge clk);
        #(offset);
        cal_req = 1'b1;
        request_time = $realtime;
        #(width);
        cal_req = 1'b0;
    endtask

    // A request taken while CAL_DONE is high, checked up to the selection of
    // the binary group; the caller waits for the result.
    task automatic take_request(real offset);
        start_calibration();
        start_watch();
        fork
            pulse_request(offset, 3 * PERIOD_NS);
        join_none
        // Event times are read a moment after the waits, once their blocks ran
        wait (cal_req === 1'b1);
        wait (cal_done === 1'b0);
        #0.1;
        if (done_fall_time - request_time > 3 * PERIOD_NS)
            fail($sformatf("CAL_DONE falls %0.2f ns after the request", done_fall_time - request_time));
        if (cal_ok !== 1'b0 || ok_fall_time > done_fall_time)
            fail("CAL_OK still high after the request was taken");
        if (data_rst_n !== 1'b0 || drstn_fall_time > done_fall_time)
            fail("data path out of reset when CAL_DONE falls");
        wait (sel_binary === 1'b1);
        #0.1;
        if (select_time - done_fall_time > STEP_NS)
            fail($sformatf("binary group selected %0.1f ns after CAL_DONE fell on a ready bias",
                           select_time - done_fall_time));
    endtask

    task automatic end_request();
        wait_result();
        watching = 0;
        check_sequence();
        check_search_time();
    endtask

    // A request once the currents are restored to the die's own: the
    // power-on codes and CAL_OK high must come back
    task automatic request_restored(real offset, logic [4*UNARY-1:0] trim_expected,
                                    logic [4:0] trim_ref_expected, string what);
        -> currents_changed;
        take_request(offset);
        end_request();
        check_cells();
        check_codes(trim_expected, trim_ref_expected, what);
        check_ok(1'b1, what);
    endtask

    // ==========================================================================
    // Request timing for the datasheet
    // ==========================================================================
    // Times in ns after the CAL_REQ rise. Every line leaves OUTN for its
    // search, because the data path holds code 0.
    function automatic string timing_report(int run_seed);
        real   step, step_low, step_high;
        string kind;
        step_low  = 1e9;
        step_high = -1e9;
        for (int k = 0; k < LINES; k++) begin
            step = outn_parked[k] - outn_before[k];
            if (k == UNARY) kind = "binary group";
            else            kind = $sformatf("unary cell %0d", k + 1);
            $display("request %s: off OUTN %0.1f to %0.1f ns, OUTN step %0.1f uA", kind,
                     leave_time[k] - request_time, return_time[k] - request_time, step);
            if (k < UNARY && step < step_low)  step_low  = step;
            if (k < UNARY && step > step_high) step_high = step;
        end
        return $sformatf({"seed %0d request: code 0 %0.1f, CAL_DONE low %0.1f, binary group off %0.1f to %0.1f, ",
                          "unary cells off %0.1f to %0.1f (each %0.1f, every %0.1f, OUTN step %0.1f to %0.1f uA), ",
                          "CAL_DONE high %0.1f, data path %0.1f ns after CAL_REQ"},
                         run_seed, drstn_fall_time - request_time, done_fall_time - request_time,
                         leave_time[UNARY] - request_time, return_time[UNARY] - request_time,
                         leave_time[0] - request_time, return_time[UNARY-1] - request_time,
                         return_time[0] - leave_time[0], leave_time[1] - leave_time[0],
                         step_low, step_high, done_time - request_time, drstn_rise_time - request_time);
    endfunction

    // ==========================================================================
    // Sequence
    // ==========================================================================
    initial begin
        string              params;
        int                 run_seed, abort_cell, watch_cell, edge_cell;
        realtime            bias_rise_time, request_length_ns;
        string              request_timing;
        logic [4*UNARY-1:0] trim_power;
        logic [4:0]         trim_ref_power;
        logic [3:0]         edge_code;
        real                edge_shift_ua;

        if (!$value$plusargs("seed=%d", run_seed)) $fatal(1, "no +seed");
        if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params");
        seed       = run_seed;
        abort_cell = 2 + run_seed % 12;
        watch_cell = (5 * run_seed) % UNARY;
        edge_cell  = (3 * run_seed + 4) % UNARY;
        draw_parameters();
        if (WRITE_PARAMS) begin
            write_parameters(params);
            $finish;
        end

        // ----------------------------------------------------------------------
        // Power-on calibration cut short by a second reset
        // ----------------------------------------------------------------------
        start_calibration();
        #13 rst_n = 1'b1;
        @(posedge park[abort_cell]);
        #(5.3 + run_seed % 7);
        hold_reset(3 * PERIOD_NS + 1.7);

        // ----------------------------------------------------------------------
        // Power-on calibration on a late bias that drops once during its wait
        // ----------------------------------------------------------------------
        start_calibration();
        bias_ready = 1'b0;
        rst_n = 1'b1;
        #(150.0 + 13.3 * run_seed);
        check_reset_values();
        bias_ready = 1'b1;
        #(200.0 + 7.1 * run_seed);
        if (sel_binary !== 1'b0 || cmp_en !== 1'b0) fail("wait ended early on a late bias");
        bias_ready = 1'b0;
        #(20.0 + 0.37 * run_seed);
        bias_ready = 1'b1;
        bias_rise_time = $realtime;
        wait_result();

        check_cells();
        check_sequence();
        check_waits(bias_rise_time);
        check_ok(1'b1, "a calibration on a ready bias");
        trim_power     = trim;
        trim_ref_power = trim_ref;
        play_codes(10);

        // ----------------------------------------------------------------------
        // Reset after CAL_DONE, on a ready bias, gives the same codes
        // ----------------------------------------------------------------------
        #(PERIOD_NS + 0.9);
        reset_and_power_on(2 * PERIOD_NS + 2.3, trim_power, trim_ref_power,
                           "a calibration after CAL_DONE", "a second power-on calibration");

        // ----------------------------------------------------------------------
        // Request with data running
        // ----------------------------------------------------------------------
        fork
            begin
                while (data_rst_n === 1'b1) @(negedge clk) d = d + 8'd37;
            end
            take_request(0.4 + 0.45 * run_seed);
        join
        end_request();
        request_length_ns = done_time - done_fall_time;
        request_timing    = timing_report(run_seed);

        check_cells();
        check_codes(trim_power, trim_ref_power, "a requested calibration");
        check_ok(1'b1, "a requested calibration");
        for (int k = 0; k < LINES; k++)
            if (park_fall[k] - park_rise[k] != (k == UNARY ? 17 : 14))
                fail($sformatf("line %0d off its output for %0d periods", k + 1,
                               park_fall[k] - park_rise[k]));
        d = 8'd0;
        play_codes(4);

        // ----------------------------------------------------------------------
        // Requests while a calibration runs are ignored
        // ----------------------------------------------------------------------
        take_request(1.9);
        @(posedge park[watch_cell]);
        #(1.3 + 0.2 * run_seed) cal_req = 1'b1;
        #(5 * PERIOD_NS) cal_req = 1'b0;
        @(negedge park[watch_cell + 3 < UNARY ? watch_cell + 3 : UNARY - 1]);
        #(0.7) cal_req = 1'b1;
        wait (cal_done === 1'b1);
        #(10 * PERIOD_NS + 0.3) cal_req = 1'b0;
        end_request();
        if (done_time - done_fall_time != request_length_ns)
            fail($sformatf("calibration with ignored requests took %0.1f ns, not %0.1f",
                           done_time - done_fall_time, request_length_ns));
        check_cells();
        check_codes(trim_power, trim_ref_power, "a calibration with ignored requests");
        check_ok(1'b1, "a calibration with ignored requests");
        #(100.0);
        if (cal_done !== 1'b1) fail("CAL_DONE fell again after ignored requests");

        // ----------------------------------------------------------------------
        // Bias lost during the search
        // ----------------------------------------------------------------------
        take_request(2.7);
        @(posedge park[watch_cell]);
        #(3.1) bias_ready = 1'b0;
        #(4 * PERIOD_NS) bias_ready = 1'b1;
        end_request();
        if (done_time - done_fall_time != request_length_ns)
            fail("calibration with the bias lost did not run to its end");
        check_cells();
        check_codes(trim_power, trim_ref_power, "a calibration with the bias lost");
        check_ok(1'b0, "the bias was lost during the search");

        take_request(3.3);
        end_request();
        check_codes(trim_power, trim_ref_power, "a requested calibration");
        check_ok(1'b1, "a requested calibration on a ready bias");

        take_request(0.7);
        @(negedge park[UNARY-1]);
        #(5.0 + 0.3 * run_seed) bias_ready = 1'b0;
        #(1.5 * PERIOD_NS) bias_ready = 1'b1;
        end_request();
        check_codes(trim_power, trim_ref_power, "a calibration with the bias lost after the search");
        check_ok(1'b0, "the bias was lost after the search");

        take_request(2.1);
        end_request();
        check_ok(1'b1, "a requested calibration on a ready bias");

        // ----------------------------------------------------------------------
        // Request while the bias is not ready
        // ----------------------------------------------------------------------
        #(PERIOD_NS + 0.3) bias_ready = 1'b0;
        #(40.0 + 1.1 * run_seed);
        check_ok(1'b1, "the bias dropped after CAL_DONE");
        start_calibration();
        start_watch();
        pulse_request(1.6, 3 * PERIOD_NS);
        #(150.0 + 9.7 * run_seed);
        if (cal_done !== 1'b0) fail("request on a bias that is not ready not taken");
        if (sel_binary !== 1'b0 || cmp_en !== 1'b0) fail("requested calibration started without the bias");
        bias_ready = 1'b1;
        bias_rise_time = $realtime;
        end_request();
        check_waits(bias_rise_time);
        check_cells();
        check_codes(trim_power, trim_ref_power, "a request on a late bias");
        check_ok(1'b1, "a request on a late bias");

        // ----------------------------------------------------------------------
        // Reset during a requested calibration
        // ----------------------------------------------------------------------
        take_request(1.1 + 0.3 * run_seed);
        @(posedge park[abort_cell]);
        #(2.9 + run_seed % 5);
        watching = 0;
        reset_and_power_on(3 * PERIOD_NS + 0.6, trim_power, trim_ref_power,
                           "a calibration after a reset in a request",
                           "a calibration after a reset in a request");

        // ----------------------------------------------------------------------
        // A cell out of its trim range
        // ----------------------------------------------------------------------
        edge_shift_ua = (run_seed % 2) ? -2.5 * LSB_UA : 2.5 * LSB_UA;
        edge_code     = (run_seed % 2) ? 4'd15 : 4'd0;
        cell_ua[edge_cell] += edge_shift_ua;
        -> currents_changed;
        take_request(0.9);
        end_request();
        check_cells(edge_cell, edge_code);
        check_ok(1'b0, $sformatf("cell %0d ended at code %0d", edge_cell + 1, edge_code));

        cell_ua[edge_cell] -= edge_shift_ua;
        request_restored(2.2, trim_power, trim_ref_power, "a calibration with the cell restored");

        // ----------------------------------------------------------------------
        // REF out of its trim range
        // ----------------------------------------------------------------------
        edge_shift_ua = (run_seed % 2) ? 2.5 * LSB_UA : -2.5 * LSB_UA;
        ref_ua += edge_shift_ua;
        -> currents_changed;
        take_request(1.3);
        end_request();
        if (trim_ref !== ((run_seed % 2) ? 5'd1 : 5'd31))
            fail($sformatf("REF moved out of range ends at code %0d", trim_ref));
        check_ok(1'b0, $sformatf("REF ended at code %0d", trim_ref));

        ref_ua -= edge_shift_ua;
        request_restored(3.7, trim_power, trim_ref_power, "a calibration with REF restored");

        $display("seed %0d: REF code %0d, offset %0.3f LSB, worst cell %0.4f LSB, second reset in cell %0d",
                 run_seed, trim_ref, offset_ua / LSB_UA, worst_error_lsb, abort_cell + 1);
        $display("%s", request_timing);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #40000 fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
