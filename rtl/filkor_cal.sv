// Start-up calibration of the pump's C_LK bank code. Once EN is high after reset, we load OUT with
// the 100 uA calibration sink and try each code in turn, starting with RESET_CODE: wait for the
// comparator to report OUT above REF, let the loop settle, then count the cycles the pump runs
// over a fixed window. The code with the fewest running cycles is kept, a code that never reaches
// or never holds regulation is dropped, and the result stays on CODE until the next reset.
module filkor_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       PUMP_ON,
    input  logic       ABOVE,
    output logic [1:0] CODE,
    output logic       CAL_LOAD,
    output logic       DONE,
    output logic       CAL_OK
);

    localparam logic [1:0] RESET_CODE = 2'd0;
    localparam int FIRST_TIMEOUT = 1024;
    localparam int SETTLE = 64;
    localparam int WINDOW = 1024;
    localparam int COUNT_BITS = $clog2(WINDOW + 1);

    typedef enum logic [2:0] {
        IDLE,
        WAIT_ABOVE,
        SETTLING,
        COUNTING,
        FINISHED
    } state_t;

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // enable synchroniser and sampled inputs
    // PUMP_ON and ABOVE are stable around the rising edge, so one register each is enough.
    logic [1:0] enable_sync;
    logic       enable;
    logic       pump_on_sampled;
    logic       above_sampled;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            enable_sync     <= 2'b00;
            pump_on_sampled <= 1'b0;
            above_sampled   <= 1'b0;
        end else begin
            enable_sync     <= {enable_sync[0], EN};
            pump_on_sampled <= PUMP_ON;
            above_sampled   <= ABOVE;
        end

    assign enable = enable_sync[1];

    // state
    state_t                  state;
    logic [COUNT_BITS-1:0]   cycles;
    logic [COUNT_BITS-1:0]   pump_cycles;
    logic [COUNT_BITS-1:0]   best_cycles;
    logic [1:0]              best_code;
    logic                    kept;

    // judgement at the end of a code
    logic [COUNT_BITS-1:0]   window_total;
    logic                    window_end;
    logic                    timed_out;
    logic                    keep_code;
    logic                    last_code;

    always_comb begin
        window_total = pump_cycles + COUNT_BITS'(pump_on_sampled);
        window_end   = state == COUNTING && cycles == COUNT_BITS'(WINDOW - 1);
        timed_out    = state == WAIT_ABOVE && !above_sampled && cycles == COUNT_BITS'(FIRST_TIMEOUT - 1);
        keep_code    = window_end && window_total != COUNT_BITS'(WINDOW)
                       && (!kept || window_total < best_cycles);
        last_code    = CODE == RESET_CODE - 2'd1;
    end

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            CODE        <= RESET_CODE;
            CAL_LOAD    <= 1'b0;
            DONE        <= 1'b0;
            CAL_OK      <= 1'b0;
            cycles      <= '0;
            pump_cycles <= '0;
            best_cycles <= '0;
            best_code   <= RESET_CODE;
            kept        <= 1'b0;
        end else if (!enable && state != IDLE && state != FINISHED) begin
            state    <= IDLE;
            CODE     <= RESET_CODE;
            CAL_LOAD <= 1'b0;
        end else begin
            if (keep_code) begin
                kept        <= 1'b1;
                best_code   <= CODE;
                best_cycles <= window_total;
            end

            // next code, or the result after the last one
            if (window_end || timed_out) begin
                cycles <= '0;
                if (last_code) begin
                    state    <= FINISHED;
                    CAL_LOAD <= 1'b0;
                    DONE     <= 1'b1;
                    CAL_OK   <= kept || keep_code;
                    CODE     <= keep_code ? CODE : kept ? best_code : RESET_CODE;
                end else begin
                    state <= WAIT_ABOVE;
                    CODE  <= CODE + 2'd1;
                end
            end else begin
                case (state)
                    IDLE:
                        if (enable) begin
                            state    <= WAIT_ABOVE;
                            CODE     <= RESET_CODE;
                            CAL_LOAD <= 1'b1;
                            cycles   <= '0;
                            kept     <= 1'b0;
                        end
                    WAIT_ABOVE:
                        if (above_sampled) begin
                            state  <= SETTLING;
                            cycles <= '0;
                        end else
                            cycles <= cycles + 1'b1;
                    SETTLING:
                        if (cycles == COUNT_BITS'(SETTLE - 1)) begin
                            state       <= COUNTING;
                            cycles      <= '0;
                            pump_cycles <= '0;
                        end else
                            cycles <= cycles + 1'b1;
                    COUNTING: begin
                        cycles      <= cycles + 1'b1;
                        pump_cycles <= window_total;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
