// ------------------------------------------------------------------ solaf_ctrl.sv
// Synthesizer control logic, top level

module solaf_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       div,
    input  logic       sample,

    // register port, on clk_logic
    output logic       clk_logic,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // analog controls
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic [1:0] gain,
    output logic       s,
    output logic       cp_en,
    output logic       vco_en,
    output logic       hold,
    output logic       preset,
    output logic       engage,
    output logic       div_rstb,
    output logic       pfd_rstb,
    output logic       lck
);

    localparam int WIDTH = 12;

    logic             ref_rst_n, rst_logic_n;
    logic [1:0]       quarter;
    logic             sample_meta, sample_sync;
    logic [WIDTH-1:0] div_count, window_count;
    logic [8:0]       window_length, window_ones;
    logic             window_run, window_restart, window_done, detect_clear;
    logic             loss;
    logic             div_release, pfd_release, window_closed;

    logic       channel, standby, active;
    logic [3:0] band_code [2];
    logic [3:0] trim_code [2];
    logic       trim_valid [2];
    logic       codes_busy, band_store, trim_store, store_channel, trim_store_valid;
    logic       cal_fail_set, code_written, code_channel;
    logic [3:0] store_code, state;

    // ---------------------------------------------------------------- logic clock
    solaf_reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) quarter <= '0;
        else            quarter <= quarter + 1'b1;

    assign clk_logic = quarter[1];

    solaf_reset_sync logic_reset (.clk(clk_logic), .rst_n(ref_rst_n), .rst_sync_n(rst_logic_n));

    // ---------------------------------------------------------------- counter and PFD release
    // Both resets are retimed on the reference, so they rise together one clock-to-output
    // after a reference edge and the next reference and div edges pair.
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) {div_rstb, pfd_rstb} <= 2'b00;
        else            {div_rstb, pfd_rstb} <= {div_release, pfd_release};

    // ---------------------------------------------------------------- sampler sign
    always_ff @(posedge clk_logic or negedge rst_logic_n)
        if (!rst_logic_n) {sample_sync, sample_meta} <= 2'b00;
        else              {sample_sync, sample_meta} <= {sample_meta, sample};

    // ---------------------------------------------------------------- counting
    solaf_div_counter #(.WIDTH(WIDTH)) div_counter (
        .div   (div),
        .clk   (clk_logic),
        .rst_n (rst_logic_n),
        .count (div_count)
    );

    solaf_window #(.WIDTH(WIDTH)) window (
        .clk       (clk_logic),
        .rst_n     (rst_logic_n),
        .run       (window_run),
        .restart   (window_restart),
        .length    (window_length),
        .div_count (div_count),
        .sample    (sample_sync),
        .done      (window_done),
        .count     (window_count),
        .ones      (window_ones)
    );

    solaf_lock_detect #(.WIDTH(WIDTH)) lock_detect (
        .clk      (clk_logic),
        .rst_n    (rst_logic_n),
        .clear    (detect_clear),
        .evaluate (window_done && window_closed),
        .count    (window_count),
        .loss     (loss)
    );

    // ---------------------------------------------------------------- registers
    solaf_regs regs (
        .clk              (clk_logic),
        .rst_n            (rst_logic_n),
        .reg_we           (reg_we),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_rdata        (reg_rdata),
        .codes_busy       (codes_busy),
        .band_store       (band_store),
        .trim_store       (trim_store),
        .store_channel    (store_channel),
        .store_code       (store_code),
        .trim_store_valid (trim_store_valid),
        .cal_fail_set     (cal_fail_set),
        .lck              (lck),
        .active_channel   (active),
        .state            (state),
        .channel          (channel),
        .standby          (standby),
        .band_code        (band_code),
        .trim_code        (trim_code),
        .trim_valid       (trim_valid),
        .gain             (gain),
        .code_written     (code_written),
        .code_channel     (code_channel)
    );

    // ---------------------------------------------------------------- sequence
    solaf_sequencer #(.WIDTH(WIDTH)) sequencer (
        .clk              (clk_logic),
        .rst_n            (rst_logic_n),
        .channel          (channel),
        .standby          (standby),
        .band_code        (band_code),
        .trim_code        (trim_code),
        .trim_valid       (trim_valid),
        .code_written     (code_written),
        .code_channel     (code_channel),
        .codes_busy       (codes_busy),
        .band_store       (band_store),
        .trim_store       (trim_store),
        .store_channel    (store_channel),
        .store_code       (store_code),
        .trim_store_valid (trim_store_valid),
        .cal_fail_set     (cal_fail_set),
        .active           (active),
        .state            (state),
        .done             (window_done),
        .count            (window_count),
        .ones             (window_ones),
        .loss             (loss),
        .window_run       (window_run),
        .window_restart   (window_restart),
        .window_length    (window_length),
        .detect_clear     (detect_clear),
        .closed           (window_closed),
        .band             (band),
        .trim             (trim),
        .s                (s),
        .cp_en            (cp_en),
        .vco_en           (vco_en),
        .hold             (hold),
        .preset           (preset),
        .engage           (engage),
        .lck              (lck),
        .div_release      (div_release),
        .pfd_release      (pfd_release)
    );

endmodule
