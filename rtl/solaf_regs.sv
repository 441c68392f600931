// ------------------------------------------------------------------ solaf_regs.sv
// Register block with per-channel codes and status

module solaf_regs (
    input  logic       clk,
    input  logic       rst_n,

    // host port
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // sequencer side
    input  logic       codes_busy,
    input  logic       band_store,
    input  logic       trim_store,
    input  logic       store_channel,
    input  logic [3:0] store_code,
    input  logic       trim_store_valid,
    input  logic       cal_fail_set,
    input  logic       lck,
    input  logic       active_channel,
    input  logic [3:0] state,

    output logic       channel,
    output logic       standby,
    output logic [3:0] band_code  [2],
    output logic [3:0] trim_code  [2],
    output logic       trim_valid [2],
    output logic [1:0] gain,
    output logic       code_written,
    output logic       code_channel
);

    // ---------------------------------------------------------------- map
    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] BAND0   = 4'd1;
    localparam logic [3:0] TRIM0   = 4'd2;
    localparam logic [3:0] BAND1   = 4'd3;
    localparam logic [3:0] TRIM1   = 4'd4;
    localparam logic [3:0] GAIN    = 4'd5;
    localparam logic [3:0] STATUS  = 4'd6;
    localparam logic [3:0] STATE   = 4'd7;

    localparam logic [3:0] BAND_RESET = 4'd8;
    localparam logic [3:0] TRIM_RESET = 4'd8;
    localparam logic [1:0] GAIN_RESET = 2'd0;   // 300 uA for the measured Kvco

    logic       cal_fail, refused;
    logic       band_end, trim_end;
    logic       legal;
    logic [7:0] status;

    assign band_end = band_code[active_channel] == 4'd0 || band_code[active_channel] == 4'd15;
    assign trim_end = trim_code[active_channel] == 4'd0 || trim_code[active_channel] == 4'd15;
    assign status   = {3'b000, refused, cal_fail, trim_end, band_end, lck};

    // ---------------------------------------------------------------- write check
    // A write outside its field, to a reserved or read-only address, or to a code that
    // the sequencer owns at that moment is refused whole.
    always_comb
        case (reg_addr)
            CONTROL:      legal = reg_wdata[7:2] == 0;
            BAND0, BAND1: legal = reg_wdata[7:4] == 0 && !codes_busy;
            TRIM0, TRIM1: legal = reg_wdata[7:5] == 0 && !codes_busy;
            GAIN:         legal = reg_wdata[7:2] == 0;
            STATUS:       legal = reg_wdata[7:5] == 0 && reg_wdata[2:0] == 0;
            default:      legal = 1'b0;
        endcase

    // ---------------------------------------------------------------- registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            channel      <= 1'b0;
            standby      <= 1'b0;
            band_code[0] <= BAND_RESET;
            band_code[1] <= BAND_RESET;
            trim_code[0] <= TRIM_RESET;
            trim_code[1] <= TRIM_RESET;
            trim_valid[0] <= 1'b0;
            trim_valid[1] <= 1'b0;
            gain         <= GAIN_RESET;
            cal_fail     <= 1'b0;
            refused      <= 1'b0;
            code_written <= 1'b0;
            code_channel <= 1'b0;
        end else begin
            code_written <= 1'b0;

            if (band_store) begin
                band_code[store_channel]  <= store_code;
                trim_valid[store_channel] <= 1'b0;
            end
            if (trim_store) begin
                trim_code[store_channel]  <= store_code;
                trim_valid[store_channel] <= trim_store_valid;
            end
            if (cal_fail_set)
                cal_fail <= 1'b1;

            if (reg_we && !legal)
                refused <= 1'b1;
            else if (reg_we)
                case (reg_addr)
                    CONTROL: {standby, channel} <= reg_wdata[1:0];
                    BAND0, BAND1: begin
                        band_code[reg_addr == BAND1] <= reg_wdata[3:0];
                        code_written <= 1'b1;
                        code_channel <= reg_addr == BAND1;
                    end
                    TRIM0, TRIM1: begin
                        trim_code[reg_addr == TRIM1]  <= reg_wdata[3:0];
                        trim_valid[reg_addr == TRIM1] <= reg_wdata[4];
                        code_written <= 1'b1;
                        code_channel <= reg_addr == TRIM1;
                    end
                    GAIN: gain <= reg_wdata[1:0];
                    STATUS: begin
                        if (reg_wdata[3]) cal_fail <= 1'b0;
                        if (reg_wdata[4]) refused  <= 1'b0;
                    end
                    default: ;
                endcase
        end

    // ---------------------------------------------------------------- read
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reg_rdata <= '0;
        else
            case (reg_addr)
                CONTROL: reg_rdata <= {6'b0, standby, channel};
                BAND0:   reg_rdata <= {4'b0, band_code[0]};
                TRIM0:   reg_rdata <= {3'b0, trim_valid[0], trim_code[0]};
                BAND1:   reg_rdata <= {4'b0, band_code[1]};
                TRIM1:   reg_rdata <= {3'b0, trim_valid[1], trim_code[1]};
                GAIN:    reg_rdata <= {6'b0, gain};
                STATUS:  reg_rdata <= status;
                STATE:   reg_rdata <= {4'b0, state};
                default: reg_rdata <= '0;
            endcase

endmodule
