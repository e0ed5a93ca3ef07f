// Trim search for the zero comparator, run once after every reset release.
// With the comparator switched onto vcal we decide the five trim bits from the
// MSB down, one bit a clock, and then test the found code again one LSB below
// and two LSBs above. A code on a rail or a failed test falls back to mid-code
// with cal_fault raised, and run rises one clock after sel drops in any case.

module zc_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       zout,
    output logic       cal_fault,
    output logic       done,
    output logic       run,
    output logic       sel,
    output logic [4:0] trim
);

    localparam logic [4:0] MID_CODE = 5'd16;

    typedef enum logic [2:0] {
        WAIT       = 3'd0,
        SEARCH     = 3'd1,
        CHECK_LOW  = 3'd2,
        CHECK_HIGH = 3'd3,
        LAUNCH     = 3'd4,
        RUN        = 3'd5
    } state_t;

    state_t     state;
    logic       released;
    logic       zout_sync;
    logic [4:0] probe;
    logic [4:0] found;
    logic [4:0] kept;
    logic [4:0] above;
    logic       on_rail;
    logic       check_failed;

    // Reset release synchroniser
    // Only released may change on the first edge after rst_n rises, so a
    // release close to that edge costs one clock and nothing else.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) released <= 1'b0;
        else        released <= 1'b1;
    end

    // zout synchroniser
    // Sampled on the falling edge: the comparator settles for half a clock
    // after a trim change, and a metastable sample has the other half (500 ns)
    // to resolve before the rising edge uses it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) zout_sync <= 1'b0;
        else        zout_sync <= zout;
    end

    // Decision on the bit under test
    // zout = 0 means the threshold is still below the 15 mV of vcal, so the
    // bit stays. A comparator that never changed its answer ends on a rail
    // (all ones give code 0, all zeros code 31).
    assign kept    = zout_sync ? (trim & ~probe) : trim;
    assign on_rail = (kept == 5'd0) || (kept == 5'd31);
    assign above   = (found == 5'd30) ? 5'd31 : found + 5'd2;

    // Search and checks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAIT;
            probe        <= 5'b10000;
            found        <= MID_CODE;
            check_failed <= 1'b0;
            trim         <= MID_CODE;
            sel          <= 1'b0;
            run          <= 1'b0;
            done         <= 1'b0;
            cal_fault    <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (released) begin
                        sel   <= 1'b1;
                        state <= SEARCH;
                    end
                end

                SEARCH: begin
                    if (!probe[0]) begin
                        trim  <= kept | (probe >> 1);
                        probe <= probe >> 1;
                    end else if (on_rail) begin
                        trim      <= MID_CODE;
                        cal_fault <= 1'b1;
                        sel       <= 1'b0;
                        state     <= LAUNCH;
                    end else begin
                        found <= kept;
                        trim  <= kept - 5'd1;
                        state <= CHECK_LOW;
                    end
                end

                // A comparator that changed during the search (avdd still
                // ramping) can leave a wrong code off the rails, which these
                // two tests catch. They stay one LSB clear of the found code
                // so that comparator noise there cannot fail them.
                CHECK_LOW: begin
                    check_failed <= zout_sync;
                    trim         <= above;
                    state        <= CHECK_HIGH;
                end

                CHECK_HIGH: begin
                    if (check_failed || !zout_sync) begin
                        trim      <= MID_CODE;
                        cal_fault <= 1'b1;
                    end else begin
                        trim <= found;
                    end
                    sel   <= 1'b0;
                    state <= LAUNCH;
                end

                LAUNCH: begin
                    run   <= 1'b1;
                    done  <= 1'b1;
                    state <= RUN;
                end

                default: state <= RUN;
            endcase
        end
    end

endmodule
