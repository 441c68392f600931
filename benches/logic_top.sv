// ------------------------------------------------------------------ logic_top.sv
// Testbench top of the control logic

`timescale 1ns / 1fs

module logic_top;

    // 192 MHz reference, a whole number of femtoseconds a half period
    localparam realtime REF_HALF = 2.604167ns;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       div     = 1'b0;
    logic       sample  = 1'b0;
    logic       reg_we    = 1'b0;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;

    logic       clk_logic;
    logic [7:0] reg_rdata;
    logic [3:0] band, trim;
    logic [1:0] gain;
    logic       s, cp_en, vco_en, hold, preset, engage, div_rstb, pfd_rstb, lck;
    logic [18:0] controls;

    always #(REF_HALF) clk_ref = ~clk_ref;

    // sampler flop: div read at each reference edge
    always @(posedge clk_ref) sample <= div;

    solaf_ctrl dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .div       (div),
        .sample    (sample),
        .clk_logic (clk_logic),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .band      (band),
        .trim      (trim),
        .gain      (gain),
        .s         (s),
        .cp_en     (cp_en),
        .vco_en    (vco_en),
        .hold      (hold),
        .preset    (preset),
        .engage    (engage),
        .div_rstb  (div_rstb),
        .pfd_rstb  (pfd_rstb),
        .lck       (lck)
    );

    // one read a div cycle serves the plant
    assign controls = {lck, pfd_rstb, div_rstb, engage, preset, hold, vco_en, cp_en, s, gain, trim, band};

endmodule
