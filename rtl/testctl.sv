// The test-mode controller measures the modulator's offset in one pass.
// Once the synchronised test_en is seen high it lets the loop settle for 32 clock
// cycles, then counts the ones of bit_stream on the next 256 rising edges of clk.
// The 9-bit count is latched and done is raised until test_en falls or rst_n is asserted.

`timescale 1ns / 1ps

module testctl (
    input  logic       clk,
    input  logic       bit_stream,
    input  logic       test_en,
    input  logic       rst_n,
    output logic [8:0] count,
    output logic       done
);

    localparam int SETTLE_CYCLES = 32;
    localparam int COUNT_CYCLES = 256;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        HOLD
    } state_t;

    state_t     state;
    logic       enable_meta;
    logic       enable_sync;
    logic [7:0] cycle;
    logic [8:0] ones;

    // test_en synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= test_en;
            enable_sync <= enable_meta;
        end
    end

    // settle, count and hold
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cycle <= '0;
            ones  <= '0;
            count <= '0;
            done  <= 1'b0;
        end else if (!enable_sync) begin
            state <= IDLE;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    cycle <= 8'd1;
                end

                SETTLE: begin
                    if (cycle == 8'(SETTLE_CYCLES)) begin
                        state <= COUNT;
                        cycle <= 8'd1;
                        ones  <= {8'd0, bit_stream};
                    end else begin
                        cycle <= cycle + 8'd1;
                    end
                end

                COUNT: begin
                    if (cycle == 8'(COUNT_CYCLES - 1)) begin
                        state <= HOLD;
                        count <= ones + {8'd0, bit_stream};
                        done  <= 1'b1;
                    end else begin
                        cycle <= cycle + 8'd1;
                        ones  <= ones + {8'd0, bit_stream};
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
