// ------------------------------------------------------------------ solaf_window.sv
// Count windows over div edges and sampler signs

module solaf_window #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic             restart,
    input  logic [8:0]       length,
    input  logic [WIDTH-1:0] div_count,
    input  logic             sample,
    output logic             done,
    output logic [WIDTH-1:0] count,
    output logic [8:0]       ones
);

    logic [WIDTH-1:0] start;
    logic [8:0]       timer, tally;

    // Windows run back to back and share their end snapshot, so a div edge caught
    // early by one window is missing from the next and the two errors cancel.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start <= '0;
            timer <= '0;
            tally <= '0;
            done  <= 1'b0;
            count <= '0;
            ones  <= '0;
        end else begin
            done <= 1'b0;
            if (restart) begin
                start <= div_count;
                timer <= length - 1'b1;
                tally <= '0;
            end else if (run) begin
                if (timer == 0) begin
                    done  <= 1'b1;
                    count <= div_count - start;
                    ones  <= tally + sample;
                    start <= div_count;
                    timer <= length - 1'b1;
                    tally <= '0;
                end else begin
                    timer <= timer - 1'b1;
                    tally <= tally + sample;
                end
            end
        end

endmodule
