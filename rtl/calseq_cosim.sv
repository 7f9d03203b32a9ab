// ==============================================================================
// calseq_cosim.sv  one-vector wrapper of the sequencer for d_cosim
// ==============================================================================
`timescale 1ns / 1ps

// Pin order in the netlist, most significant bit first:
//   inputs  clk rst_n cal_req bias_ready cmp_out
//   outputs cal_done cal_ok data_rst_n cmp_en cmp_clk sel_binary park_binary
//           sel[14:0] park[14:0] trim[59:0] trim_ref[4:0]
// The outputs are cut into words of at most 32 bits, because d_cosim with
// Icarus stalls on a wider port whose width is no multiple of 32.
// WAIT_STEPS is set by the benches that start from the operating point, where
// the bias has nothing left to settle; the product keeps the sequencer's own.
module calseq_cosim #(
    parameter int WAIT_STEPS = 54
) (
    input  logic [4:0]  pins_in,
    output logic [31:0] pins_out_3,
    output logic [31:0] pins_out_2,
    output logic [31:0] pins_out_1,
    output logic [5:0]  pins_out_0
);
    logic        cal_done, cal_ok, data_rst_n, cmp_en, cmp_clk, sel_binary, park_binary;
    logic [14:0] sel, park;
    logic [59:0] trim;
    logic [4:0]  trim_ref;

    calseq #(.WAIT_STEPS(WAIT_STEPS)) sequencer (
        .clk         (pins_in[4]),
        .rst_n       (pins_in[3]),
        .cal_req     (pins_in[2]),
        .bias_ready  (pins_in[1]),
        .cmp_out     (pins_in[0]),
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

    assign {pins_out_3, pins_out_2, pins_out_1, pins_out_0} =
        {cal_done, cal_ok, data_rst_n, cmp_en, cmp_clk, sel_binary, park_binary,
         sel, park, trim, trim_ref};
endmodule
