// Steps the comparator threshold through the DAC taps and counts the hits at each tap.

module sweep_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        full,
    input  logic [7:0]  decisions,
    input  logic        cmp,
    output logic        pd,
    output logic [63:0] tap,
    output logic [7:0]  count,
    output logic [5:0]  index,
    output logic        valid,
    output logic        busy
);

    localparam int WAKE_CYCLES = 26;

    typedef enum logic [1:0] {
        IDLE,
        WAKE,
        MEASURE
    } state_t;

    state_t      state;
    logic [4:0]  wake_count;
    logic [7:0]  slot;              // decisions already taken at this tap
    logic [7:0]  hits;
    logic [5:0]  position;
    logic        sweep_full;
    logic [7:0]  sweep_decisions;

    logic        last_slot;
    logic        last_tap;
    logic [5:0]  next_position;
    logic [7:0]  total;

    // NEXT TAP AND COUNT

    // A tap of 0 decisions is read as 1, so the sweep always ends.
    assign last_slot     = {1'b0, slot} + 9'd1 >= {1'b0, sweep_decisions};
    assign last_tap      = position == (sweep_full ? 6'd63 : 6'd56);
    assign next_position = position + (sweep_full ? 6'd1 : 6'd8);
    assign total         = hits + {7'd0, cmp};

    // SEQUENCE

    // cmp sampled at an edge is the decision of the period before it, taken on the tap
    // that was driven during that period. The edge that moves the tap therefore still
    // counts for the old tap, and the new tap's first decision arrives one edge later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            wake_count      <= '0;
            slot            <= '0;
            hits            <= '0;
            position        <= '0;
            sweep_full      <= 1'b0;
            sweep_decisions <= '0;
            pd              <= 1'b1;
            busy            <= 1'b0;
            tap             <= '0;
            count           <= '0;
            index           <= '0;
            valid           <= 1'b0;
        end else begin
            valid <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state           <= WAKE;
                        wake_count      <= '0;
                        position        <= '0;
                        sweep_full      <= full;
                        sweep_decisions <= decisions;
                        pd              <= 1'b0;
                        busy            <= 1'b1;
                        tap             <= 64'd1;
                    end
                end

                // Tap 0 is driven through the wake-up so that the DAC has settled
                // before its first counted decision.
                WAKE: begin
                    if (wake_count == 5'(WAKE_CYCLES - 1)) begin
                        state <= MEASURE;
                        slot  <= '0;
                        hits  <= '0;
                    end else begin
                        wake_count <= wake_count + 5'd1;
                    end
                end

                MEASURE: begin
                    if (last_slot) begin
                        count <= total;
                        index <= position;
                        valid <= 1'b1;
                        slot  <= '0;
                        hits  <= '0;
                        if (last_tap) begin
                            state <= IDLE;
                            pd    <= 1'b1;
                            busy  <= 1'b0;
                            tap   <= '0;
                        end else begin
                            position <= next_position;
                            tap      <= 64'd1 << next_position;
                        end
                    end else begin
                        slot <= slot + 8'd1;
                        hits <= total;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
