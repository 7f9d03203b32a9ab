// ==============================================================================
// calseq.sv  successive-approximation calibration sequencer
// ==============================================================================
`timescale 1ns / 1ps

module calseq #(
    parameter int UNARY        = 15,
    parameter int WAIT_STEPS   = 54,  // steps of 12 ns for the bias to settle once ready
    parameter int SETTLE_STEPS = 2    // steps of 12 ns for the cell currents to settle after the last trim
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   cal_req,     // asynchronous, a rising edge recalibrates
    input  logic                   bias_ready,  // asynchronous, from the bias generator
    input  logic                   cmp_out,     // high: current into CALA larger

    output logic                   cal_done,
    output logic                   cal_ok,      // valid with cal_done
    output logic                   data_rst_n,  // input register reset, released on a CLK fall
    output logic                   cmp_en,
    output logic                   cmp_clk,
    output logic [UNARY-1:0]       sel,         // unary cell to CALA
    output logic [UNARY-1:0]       park,        // unary cell switches at VL
    output logic                   sel_binary,  // binary group and BX to CALA
    output logic                   park_binary,
    output logic [4*UNARY-1:0]     trim,        // cell k owns trim[4k+3:4k]
    output logic [4:0]             trim_ref
);

    typedef enum logic [2:0] {
        WAIT, HANDOVER, SEARCH, RELEASE, SETTLE, DONE
    } state_t;

    state_t state;

    // --------------------------------------------------------------------------
    // Reset synchroniser
    // --------------------------------------------------------------------------
    logic [1:0] rst_sync;
    logic       rst_q_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_q_n = rst_sync[1];

    // --------------------------------------------------------------------------
    // Calibration request
    // --------------------------------------------------------------------------
    // Synchroniser and edge detector run on the free clock, so that a request
    // can reopen the clock gate after CAL_DONE. A request is taken only while
    // CAL_DONE is high. One that arrives while a calibration runs is dropped,
    // not queued, because that calibration already yields the codes it asks for.
    logic [1:0] req_sync;
    logic       req_last;
    logic       request;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_sync <= 2'b00;
            req_last <= 1'b0;
        end else begin
            req_sync <= {req_sync[0], cal_req};
            req_last <= req_sync[1];
        end
    end

    assign request = req_sync[1] && !req_last;

    // --------------------------------------------------------------------------
    // Bias-ready synchroniser
    // --------------------------------------------------------------------------
    // Cleared by RST_N itself, like the reset synchroniser, so that a bias
    // that is already ready counts from the first step and the start-up
    // timing stays that of the fixed wait. It runs on the free clock, so the
    // wait after a request judges the present bias, not the one at CAL_DONE.
    logic [1:0] bias_sync;
    logic       bias_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bias_sync <= 2'b00;
        else        bias_sync <= {bias_sync[0], bias_ready};
    end

    assign bias_q = bias_sync[1];

    // --------------------------------------------------------------------------
    // Clock gate
    // --------------------------------------------------------------------------
    // Every register below stops from the CLK rise after CAL_DONE. A reset
    // clears cal_done at once and the gate opens on the next CLK low. A
    // request opens it for the one rise at which the request is taken, and
    // that rise clears cal_done.
    logic gate_open;
    logic gated_clk;

    assign gate_open = !cal_done || request;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 clock_gate (
        .CLK  (clk),
        .GATE (gate_open),
        .GCLK (gated_clk)
    );
`else
    // Simulation stand-in for the kit cell, a latch open while CLK is low
    logic gate_latch;

    always_latch if (!clk) gate_latch <= gate_open;

    assign gated_clk = clk & gate_latch;
`endif

    // --------------------------------------------------------------------------
    // Step timing
    // --------------------------------------------------------------------------
    // One calibration step is three CLK periods. The comparator clock is high
    // in the last period and the decision is taken at the step's end, so a
    // trim change has 8 ns to settle while the comparator resets, and 4 ns to
    // decide. With a 4 ns reset the comparator kept its previous decision
    // against 2 mV. While the wait sees no bias the counter stays at the
    // start of a step, so every step that the wait counts is a whole one.
    logic [1:0] phase;
    logic       step_end;
    logic       second;     // one CLK period into a step
    logic       bias_hold;

    assign bias_hold = (state == WAIT) && !bias_q;

    always_ff @(posedge gated_clk or negedge rst_q_n) begin
        if (!rst_q_n)                   phase <= '0;
        else if (step_end || bias_hold) phase <= '0;
        else                            phase <= phase + 2'd1;
    end

    assign step_end = (phase == 2'd2);
    assign second   = (phase == 2'd0);

    // --------------------------------------------------------------------------
    // Sequence state
    // --------------------------------------------------------------------------
    // A cell is handed over in one step: at its first edge the previous cell
    // leaves park and the next one is selected, one CLK period later the
    // previous one leaves the bus and the next one is parked with its first
    // trial. The trial then settles for four periods before the first decision.
    // A cell's trim changes only from that edge on, so on a request every
    // other cell keeps its code until its own search.
    logic [6:0] wait_count;
    logic [4:0] unit;           // 0: reference, 1..UNARY: unary cell unit-1
    logic [2:0] bit_index;
    logic [4:0] code;
    logic [4:0] trial;
    logic [4:0] decided;
    logic [4:0] final_code;
    logic       is_ref;
    logic       keep;
    logic       at_range_end;
    logic       range_end;      // a final code at either end of its range
    logic       bias_lost;      // bias not ready at some edge since the wait

    assign is_ref  = (unit == 5'd0);
    assign trial   = code | (5'd1 << bit_index);

    // Reference on CALB, so its sense is inverted
    assign keep    = is_ref ? cmp_out : !cmp_out;
    assign decided = keep ? trial : code;

    // The search ends up to one code below the target, so the reference gets
    // one code more and every unary cell lands centred on it.
    assign final_code = (is_ref && decided != 5'd31) ? decided + 5'd1 : decided;

    assign at_range_end = is_ref ? (final_code == 5'd1 || final_code == 5'd31)
                                 : (final_code[3:0] == 4'd0 || final_code[3:0] == 4'd15);

    always_ff @(posedge gated_clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            state       <= WAIT;
            wait_count  <= '0;
            unit        <= '0;
            bit_index   <= 3'd4;
            code        <= '0;
            trim        <= {UNARY{4'd8}};
            trim_ref    <= 5'd16;
            sel         <= '0;
            park        <= '0;
            sel_binary  <= 1'b0;
            park_binary <= 1'b0;
            cmp_en      <= 1'b0;
            cal_done    <= 1'b0;
            cal_ok      <= 1'b0;
            range_end   <= 1'b0;
            bias_lost   <= 1'b0;
        end else if (state == DONE) begin
            // Only a request opens the gate here. The wait is one step, the
            // one in which the request is taken, if the bias stays ready.
            if (request) begin
                cal_done   <= 1'b0;
                cal_ok     <= 1'b0;
                wait_count <= 7'(WAIT_STEPS - 1);
                unit       <= '0;
                state      <= WAIT;
            end
        end else if (bias_hold) begin
            // Without the bias the wait starts again from zero, even at a step end
            wait_count <= '0;
        end else begin
            if (state != WAIT && !bias_q) bias_lost <= 1'b1;

            if (step_end) begin
                case (state)
                    WAIT: begin
                        wait_count <= wait_count + 7'd1;
                        if (wait_count == 7'(WAIT_STEPS - 1)) begin
                            sel_binary <= 1'b1;
                            cmp_en     <= 1'b1;
                            range_end  <= 1'b0;
                            bias_lost  <= 1'b0;
                            state      <= HANDOVER;
                        end
                    end

                    HANDOVER: state <= SEARCH;

                    // The comparator judges the trial applied at the last step end
                    SEARCH: begin
                        code <= decided;
                        if (bit_index != 3'd0) begin
                            if (is_ref) trim_ref <= decided | (5'd1 << (bit_index - 3'd1));
                            else        trim[4*(unit-1) +: 4] <= 4'(decided | (5'd1 << (bit_index - 3'd1)));
                            bit_index <= bit_index - 3'd1;
                        end else begin
                            if (is_ref) trim_ref <= final_code;
                            else        trim[4*(unit-1) +: 4] <= final_code[3:0];
                            if (at_range_end) range_end <= 1'b1;

                            // first half of the handover: park released, next cell selected
                            if (is_ref) park_binary  <= 1'b0;
                            else        park[unit-1] <= 1'b0;
                            if (unit == 5'(UNARY)) begin
                                state <= RELEASE;
                            end else begin
                                sel[unit] <= 1'b1;
                                unit      <= unit + 5'd1;
                                state     <= HANDOVER;
                            end
                        end
                    end

                    RELEASE: begin
                        cmp_en     <= 1'b0;
                        wait_count <= '0;
                        state      <= SETTLE;
                    end

                    SETTLE: begin
                        wait_count <= wait_count + 7'd1;
                        if (wait_count == 7'(SETTLE_STEPS - 1)) begin
                            cal_done <= 1'b1;
                            cal_ok   <= bias_q && !bias_lost && !range_end;
                            state    <= DONE;
                        end
                    end

                    default: ;
                endcase
            end else if (second) begin
                case (state)
                    // second half of the handover: previous cell off the bus, this one
                    // parked with the trial of its top bit
                    HANDOVER: begin
                        if (unit == 5'd1)      sel_binary  <= 1'b0;
                        else if (unit > 5'd1)  sel[unit-2] <= 1'b0;
                        if (is_ref) begin
                            park_binary <= 1'b1;
                            trim_ref    <= 5'd16;
                            bit_index   <= 3'd4;
                        end else begin
                            park[unit-1]          <= 1'b1;
                            trim[4*(unit-1) +: 4] <= 4'd8;
                            bit_index             <= 3'd3;
                        end
                        code <= '0;
                    end

                    RELEASE: sel[UNARY-1] <= 1'b0;

                    default: ;
                endcase
            end
        end
    end

    // --------------------------------------------------------------------------
    // Comparator clock
    // --------------------------------------------------------------------------
    always_ff @(posedge gated_clk or negedge rst_q_n) begin
        if (!rst_q_n)           cmp_clk <= 1'b0;
        else if (!cmp_en)       cmp_clk <= 1'b0;
        else if (phase == 2'd1) cmp_clk <= (state == SEARCH);
        else                    cmp_clk <= 1'b0;
    end

    // --------------------------------------------------------------------------
    // Data path reset, released on a CLK fall
    // --------------------------------------------------------------------------
    // A request asserts it on the fall before it is taken, so the input
    // register holds code 0 from half a period ahead of CAL_DONE falling.
    always_ff @(negedge clk or negedge rst_q_n) begin
        if (!rst_q_n) data_rst_n <= 1'b0;
        else          data_rst_n <= cal_done && !request;
    end

endmodule
