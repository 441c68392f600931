// ------------------------------------------------------------------ solaf_div_counter.sv
// Gray-coded div edge counter read at the logic clock

module solaf_div_counter #(
    parameter int WIDTH = 12
) (
    input  logic             div,
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic             div_rst_n;
    logic [WIDTH-1:0] binary, binary_next, gray;
    logic [WIDTH-1:0] gray_meta, gray_sync, decoded;

    solaf_reset_sync div_reset (.clk(div), .rst_n(rst_n), .rst_sync_n(div_rst_n));

    // ---------------------------------------------------------------- div domain
    // Gray is registered from the next binary value, so exactly one bit moves an edge.
    assign binary_next = binary + 1'b1;

    always_ff @(posedge div or negedge div_rst_n)
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // ---------------------------------------------------------------- logic domain
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {gray_sync, gray_meta} <= '0;
        else        {gray_sync, gray_meta} <= {gray_meta, gray};

    always_comb begin
        decoded[WIDTH-1] = gray_sync[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            decoded[i] = decoded[i+1] ^ gray_sync[i];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else        count <= decoded;

endmodule
