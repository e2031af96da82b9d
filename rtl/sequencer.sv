`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic pgt,
    output logic tdo,
    output logic done
);

    localparam logic [11:0] COUNT_MAX = 12'd4095;
    localparam logic [11:0] ARM_COUNT = 12'd900;
    localparam logic [4:0]  STEADY_CLOCKS = 5'd16;

    typedef enum logic [2:0] {
        ARM_RISE,
        WAIT_RISE,
        ARM_FALL,
        WAIT_FALL,
        SHIFT
    } state_t;

    state_t      state;
    logic [1:0]  sync;
    logic        last;
    logic [11:0] count;
    logic [4:0]  steady;
    logic [11:0] rise;
    logic [23:0] shift;

    // two-flop synchroniser, and the sample before it for the glitch filter
    wire level = sync[1];
    wire both_high = level & last;
    wire both_low = ~level & ~last;
    wire saturated = (count == COUNT_MAX);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync <= 2'b00;
            last <= 1'b0;
        end else begin
            sync <= {sync[0], pgt};
            last <= level;
        end
    end

    // count zero is the start of the tester's ramp
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (!saturated)
            count <= count + 12'd1;
    end

    // a capture takes two equal synchronised samples, so a one-clock glitch is ignored and the
    // latency from pgt to the stored count stays fixed; the falling capture also waits for pgt to
    // be high for 16 clocks, so chatter at the rising trip is not taken for the fall
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= ARM_RISE;
            steady <= '0;
            rise   <= COUNT_MAX;
            shift  <= '0;
            done   <= 1'b0;
        end else begin
            case (state)
                ARM_RISE: begin
                    if (count < ARM_COUNT || level)
                        steady <= '0;
                    else if (steady == STEADY_CLOCKS - 5'd1) begin
                        steady <= '0;
                        state  <= WAIT_RISE;
                    end else
                        steady <= steady + 5'd1;
                end

                WAIT_RISE: begin
                    if (both_high) begin
                        rise  <= count;
                        state <= ARM_FALL;
                    end
                end

                ARM_FALL: begin
                    if (!level)
                        steady <= '0;
                    else if (steady == STEADY_CLOCKS - 5'd1) begin
                        steady <= '0;
                        state  <= WAIT_FALL;
                    end else
                        steady <= steady + 5'd1;
                end

                WAIT_FALL: begin
                    if (both_low) begin
                        shift <= {rise, count};
                        done  <= 1'b1;
                        state <= SHIFT;
                    end
                end

                SHIFT: begin
                    shift <= {shift[22:0], 1'b0};
                end

                default: state <= ARM_RISE;
            endcase

            // no trip before the count runs out; a capture at 4095 reads as no trip anyway
            if (saturated && state != SHIFT) begin
                shift <= {rise, COUNT_MAX};
                done  <= 1'b1;
                state <= SHIFT;
            end
        end
    end

    assign tdo = shift[23];

endmodule
