// ------------------------------------------------------------------ solaf_sequencer.sv
// Start-up, band search, trim, lock and standby sequence

module solaf_sequencer #(
    parameter int   WIDTH          = 12,
    parameter bit   CODE_UP_SLOWER = 1'b1,   // each set bank bit adds capacitance
    parameter int   SEARCH_LENGTH  = 128,    // logic cycles, 512 reference cycles
    parameter int   COMPARE_LENGTH = 256,    // 1024 reference cycles
    parameter int   LOCK_LENGTH    = 64,     // 256 reference cycles
    parameter int   FAIL_COUNTS    = 8,      // one bank step at N = 30 over 1024 cycles
    parameter int   MISS_LIMIT     = 4,
    parameter int   ENGAGE_HOLD    = 4,
    parameter int   RESTART_LIMIT  = 2,
    parameter int   START_CYCLES   = 16,
    parameter int   SETTLE_CYCLES  = 4,
    parameter int   CLOSE_CYCLES   = 4,
    parameter int   WAKE_CYCLES    = 16
) (
    input  logic             clk,
    input  logic             rst_n,

    // registers
    input  logic             channel,
    input  logic             standby,
    input  logic [3:0]       band_code  [2],
    input  logic [3:0]       trim_code  [2],
    input  logic             trim_valid [2],
    input  logic             code_written,
    input  logic             code_channel,
    output logic             codes_busy,
    output logic             band_store,
    output logic             trim_store,
    output logic             store_channel,
    output logic [3:0]       store_code,
    output logic             trim_store_valid,
    output logic             cal_fail_set,
    output logic             active,
    output logic [3:0]       state,

    // windows
    input  logic             done,
    input  logic [WIDTH-1:0] count,
    input  logic [8:0]       ones,
    input  logic             loss,
    output logic             window_run,
    output logic             window_restart,
    output logic [8:0]       window_length,
    output logic             detect_clear,
    output logic             closed,

    // analog controls, registered
    output logic [3:0]       band,
    output logic [3:0]       trim,
    output logic             s,
    output logic             cp_en,
    output logic             vco_en,
    output logic             hold,
    output logic             preset,
    output logic             engage,
    output logic             lck,
    output logic             div_release,
    output logic             pfd_release
);

    // ---------------------------------------------------------------- states
    typedef enum logic [3:0] {
        RESET       = 4'd0,
        START       = 4'd1,
        SETTLE      = 4'd2,
        COUNT       = 4'd3,
        CLOSE       = 4'd4,
        ACQUIRE     = 4'd5,
        TRIM        = 4'd6,
        LOCK        = 4'd7,
        SLEEP_ENTER = 4'd8,
        SLEEP       = 4'd9,
        WAKE_VCO    = 4'd10,
        WAKE_HOLD   = 4'd11,
        RELEASE     = 4'd12
    } state_t;

    typedef enum logic [1:0] {
        BINARY = 2'd0,
        FIRST  = 2'd1,
        SECOND = 2'd2
    } phase_t;

    state_t           current;
    phase_t           phase;
    logic [4:0]       timer;
    logic             search_channel, search_both;
    logic [1:0]       bit_index;
    logic [3:0]       search_code, binary_code, found, neighbour, kept;
    logic [WIDTH-1:0] first_error, error_now;
    logic             fast;
    logic [1:0]       matched;
    logic [2:0]       misses, engaged;
    logic [1:0]       restarts [2];
    logic             trim_first, trim_down, trim_stuck;
    logic [3:0]       trim_step;
    logic             lead, lag, retarget, searching, unlocked;

    assign state      = current;
    assign searching  = current == SETTLE || current == COUNT;
    assign closed     = current == ACQUIRE || current == TRIM || current == LOCK;
    assign codes_busy = current == START || searching || current == TRIM;

    // ---------------------------------------------------------------- search arithmetic
    assign fast      = count > WIDTH'(SEARCH_LENGTH * 4);
    assign error_now = count > WIDTH'(COMPARE_LENGTH * 4) ? count - WIDTH'(COMPARE_LENGTH * 4)
                                                          : WIDTH'(COMPARE_LENGTH * 4) - count;
    // Keep the trial bit when the trial code has not yet crossed the target.
    assign binary_code = (fast == CODE_UP_SLOWER) ? search_code
                                                  : search_code & ~(4'b0001 << bit_index);
    assign neighbour = found == 4'd15 ? 4'd14 : found + 1'b1;
    assign kept      = error_now < first_error ? neighbour : found;

    // ---------------------------------------------------------------- trim signs
    assign lead = ones > 9'(LOCK_LENGTH / 2);
    assign lag  = ones < 9'(LOCK_LENGTH / 2);

    // A lead means the UP source is strong, so the code steps down.
    assign trim_step  = lead ? trim_code[active] - 1'b1 : trim_code[active] + 1'b1;
    assign trim_stuck = lead ? trim_code[active] == 4'd0 : trim_code[active] == 4'd15;

    assign unlocked = loss || (current == ACQUIRE && matched != 2'd1);
    assign retarget = channel != active || (code_written && code_channel == active);

    // ---------------------------------------------------------------- window control
    always_comb begin
        window_run = current == COUNT || closed;
        if (searching)
            window_length = phase == BINARY ? 9'(SEARCH_LENGTH) : 9'(COMPARE_LENGTH);
        else
            window_length = 9'(LOCK_LENGTH);
    end

    // ---------------------------------------------------------------- sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current          <= RESET;
            phase            <= BINARY;
            timer            <= '0;
            active           <= 1'b0;
            search_channel   <= 1'b0;
            search_both      <= 1'b1;
            bit_index        <= 2'd3;
            search_code      <= 4'b1000;
            found            <= '0;
            first_error      <= '0;
            matched          <= '0;
            misses           <= '0;
            engaged          <= '0;
            restarts[0]      <= '0;
            restarts[1]      <= '0;
            trim_first       <= 1'b1;
            trim_down        <= 1'b0;
            window_restart   <= 1'b0;
            detect_clear     <= 1'b0;
            band_store       <= 1'b0;
            trim_store       <= 1'b0;
            store_channel    <= 1'b0;
            store_code       <= '0;
            trim_store_valid <= 1'b0;
            cal_fail_set     <= 1'b0;
        end else begin
            window_restart <= 1'b0;
            detect_clear   <= 1'b0;
            band_store     <= 1'b0;
            trim_store     <= 1'b0;
            cal_fail_set   <= 1'b0;
            if (timer != 0)
                timer <= timer - 1'b1;

            case (current)
                // ------------------------------------------------ start-up
                RESET: begin
                    current <= START;
                    timer   <= 5'(START_CYCLES);
                    active  <= channel;
                end

                START:
                    if (timer == 0) begin
                        current        <= SETTLE;
                        timer          <= 5'(SETTLE_CYCLES);
                        search_channel <= 1'b0;
                        search_both    <= 1'b1;
                        phase          <= BINARY;
                        bit_index      <= 2'd3;
                        search_code    <= 4'b1000;
                    end

                // ------------------------------------------------ band search
                SETTLE:
                    if (timer == 0) begin
                        current        <= COUNT;
                        window_restart <= 1'b1;
                    end

                COUNT:
                    if (done) begin
                        current <= SETTLE;
                        timer   <= 5'(SETTLE_CYCLES);
                        case (phase)
                            BINARY:
                                if (bit_index == 0) begin
                                    found       <= binary_code;
                                    search_code <= binary_code;
                                    phase       <= FIRST;
                                end else begin
                                    search_code <= binary_code | (4'b0001 << (bit_index - 1'b1));
                                    bit_index   <= bit_index - 1'b1;
                                end
                            FIRST: begin
                                first_error <= error_now;
                                search_code <= neighbour;
                                phase       <= SECOND;
                            end
                            default: begin
                                band_store    <= 1'b1;
                                store_channel <= search_channel;
                                store_code    <= kept;
                                if ((error_now < first_error ? error_now : first_error) > WIDTH'(FAIL_COUNTS))
                                    cal_fail_set <= 1'b1;
                                phase       <= BINARY;
                                bit_index   <= 2'd3;
                                search_code <= 4'b1000;
                                if (search_both && !search_channel) begin
                                    search_channel <= 1'b1;
                                end else begin
                                    current <= CLOSE;
                                    timer   <= 5'(CLOSE_CYCLES);
                                    active  <= channel;
                                end
                            end
                        endcase
                    end

                // ------------------------------------------------ loop closing
                CLOSE:
                    if (timer == 0) begin
                        current <= RELEASE;
                        timer   <= 5'(SETTLE_CYCLES);
                    end

                // The first window waits until released div edges reach the synchroniser's
                // output, or its end snapshot would lag its start by three cycles of edges.
                RELEASE:
                    if (timer == 0) begin
                        current        <= ACQUIRE;
                        window_restart <= 1'b1;
                        detect_clear   <= 1'b1;
                        matched        <= '0;
                        misses         <= '0;
                        engaged        <= '0;
                    end

                ACQUIRE, TRIM, LOCK:
                    if (standby) begin
                        current <= SLEEP_ENTER;
                        timer   <= 5'(CLOSE_CYCLES);
                    end else if (retarget) begin
                        current        <= ACQUIRE;
                        active         <= channel;
                        window_restart <= 1'b1;
                        detect_clear   <= 1'b1;
                        matched        <= '0;
                        misses         <= '0;
                        engaged        <= '0;
                    end else if (done) begin
                        if (loss) begin
                            current <= ACQUIRE;
                            matched <= '0;
                            engaged <= '0;
                        end else if (current == ACQUIRE) begin
                            if (matched == 2'd1) begin
                                if (trim_valid[active]) current <= LOCK;
                                else                    current <= TRIM;
                                // The drift sum starts afresh at engage, so that a steady half
                                // count shows within the four windows that count toward a restart.
                                detect_clear <= trim_valid[active];
                                trim_first   <= 1'b1;
                                engaged      <= '0;
                            end else begin
                                matched <= matched + 1'b1;
                            end
                        end else if (current == TRIM) begin
                            if (lead || lag) begin
                                trim_store    <= 1'b1;
                                store_channel <= active;
                                if ((!trim_first && lead != trim_down) || trim_stuck) begin
                                    store_code       <= trim_code[active];
                                    trim_store_valid <= 1'b1;
                                    current          <= LOCK;
                                    detect_clear     <= 1'b1;
                                end else begin
                                    store_code       <= trim_step;
                                    trim_store_valid <= trim_step == 4'd0 || trim_step == 4'd15;
                                    trim_first       <= 1'b0;
                                    trim_down        <= lead;
                                    if (trim_step == 4'd0 || trim_step == 4'd15) begin
                                        current      <= LOCK;
                                        detect_clear <= 1'b1;
                                    end
                                end
                            end
                        end else begin
                            if (engaged == 3'(ENGAGE_HOLD - 1)) begin
                                misses           <= '0;
                                restarts[active] <= '0;
                            end
                            if (engaged != 3'(ENGAGE_HOLD))
                                engaged <= engaged + 1'b1;
                        end

                        // Windows without lock count toward a search restart until lock has
                        // held for four windows, so a loss soon after each engage adds up.
                        if (unlocked) begin
                            if (misses == 3'(MISS_LIMIT - 1)) begin
                                misses <= '0;
                                if (restarts[active] < 2'(RESTART_LIMIT)) begin
                                    restarts[active] <= restarts[active] + 1'b1;
                                    current          <= SETTLE;
                                    timer            <= 5'(SETTLE_CYCLES);
                                    search_channel   <= active;
                                    search_both      <= 1'b0;
                                    phase            <= BINARY;
                                    bit_index        <= 2'd3;
                                    search_code      <= 4'b1000;
                                end else begin
                                    cal_fail_set <= 1'b1;
                                end
                            end else begin
                                misses <= misses + 1'b1;
                            end
                        end
                    end

                // ------------------------------------------------ standby
                SLEEP_ENTER:
                    if (timer == 0)
                        current <= SLEEP;

                SLEEP:
                    if (!standby) begin
                        current <= WAKE_VCO;
                        timer   <= 5'(WAKE_CYCLES);
                        active  <= channel;
                    end

                WAKE_VCO:
                    if (timer == 0) begin
                        current <= WAKE_HOLD;
                        timer   <= 5'(CLOSE_CYCLES);
                    end

                WAKE_HOLD:
                    if (timer == 0) begin
                        current <= RELEASE;
                        timer   <= 5'(SETTLE_CYCLES);
                        active  <= channel;
                    end

                default:
                    current <= RESET;
            endcase
        end

    // ---------------------------------------------------------------- outputs
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band        <= 4'd8;
            trim        <= 4'd8;
            s           <= 1'b0;
            cp_en       <= 1'b0;
            vco_en      <= 1'b0;
            hold        <= 1'b0;
            preset      <= 1'b1;
            engage      <= 1'b0;
            lck         <= 1'b0;
            div_release <= 1'b0;
            pfd_release <= 1'b0;
        end else begin
            band        <= searching ? search_code : band_code[active];
            trim        <= trim_code[active];
            s           <= searching ? search_channel : active;
            cp_en       <= current == CLOSE || current == WAKE_HOLD || current == RELEASE || closed;
            vco_en      <= current != RESET && current != SLEEP;
            hold        <= current == SLEEP_ENTER || current == SLEEP || current == WAKE_VCO;
            preset      <= current == RESET || current == START || searching;
            engage      <= current == LOCK;
            lck         <= current == LOCK;
            div_release <= searching || current == RELEASE || closed;
            pfd_release <= current == RELEASE || closed;
        end

endmodule
