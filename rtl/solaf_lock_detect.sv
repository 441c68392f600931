// ------------------------------------------------------------------ solaf_lock_detect.sv
// Loss of lock from each lock window's count

module solaf_lock_detect #(
    parameter int WIDTH  = 12,
    parameter int TARGET = 256
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             evaluate,
    input  logic [WIDTH-1:0] count,
    output logic             loss
);

    logic signed [WIDTH:0] difference;
    logic signed [1:0]     error;
    logic signed [1:0]     history [7];
    logic signed [4:0]     sum;
    logic                  far, repeated, drift;

    // ---------------------------------------------------------------- this window
    assign difference = $signed({1'b0, count}) - TARGET;
    assign far        = difference > 1 || difference < -1;
    assign error      = far ? 2'sb00 : difference[1:0];

    // ---------------------------------------------------------------- rules
    // Only matching windows enter the history, so a cleared entry reads as zero error.
    always_comb begin
        sum = 5'(error);
        for (int i = 0; i < 7; i++)
            sum = sum + 5'(history[i]);
    end

    assign repeated = !far && error != 0 && history[0] == error;
    assign drift    = sum >= 2 || sum <= -2;
    assign loss     = far || repeated || drift;

    // ---------------------------------------------------------------- last seven windows
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 7; i++) history[i] <= '0;
        end else if (clear || (evaluate && loss)) begin
            for (int i = 0; i < 7; i++) history[i] <= '0;
        end else if (evaluate) begin
            history[0] <= error;
            for (int i = 1; i < 7; i++) history[i] <= history[i-1];
        end

endmodule
