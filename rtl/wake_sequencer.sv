// Channel wake-up sequencer

`timescale 1ns/1ps

// Counts are cycles of the 40 MHz CLK (25 ns). DISC_DELAY + ARM_DELAY and ARM_DELAY
// come from settling at slow_cold with 25 % margin: VREF - PA_OUT is within 0.3 mV
// of its final value 0.85 us after EN_PA, and VBP_DISC within 1 mV 0.25 us after
// EN_DISC. PA_DELAY gives the reference mirrors 200 ns.
module wake_sequencer #(
    parameter int PA_DELAY   = 8,
    parameter int DISC_DELAY = 30,
    parameter int ARM_DELAY  = 13
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic ENABLE,
    output logic EN_BIAS,
    output logic EN_PA,
    output logic EN_DISC,
    output logic HIT_EN
);

    // Every delay counts whole cycles and must be at least 1.
    localparam int LONGEST = (PA_DELAY > DISC_DELAY)
                           ? ((PA_DELAY > ARM_DELAY) ? PA_DELAY : ARM_DELAY)
                           : ((DISC_DELAY > ARM_DELAY) ? DISC_DELAY : ARM_DELAY);
    localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    typedef enum logic [2:0] {
        OFF,
        BIAS_UP,
        PREAMP_UP,
        DISC_UP,
        ARMED,
        DISARM
    } state_t;

    logic                   reset_meta;
    logic                   reset_sync;
    logic                   enable_meta;
    logic                   enable_sync;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;

    // synchronise the release of RST_N
    // RST_N clears every flop at once, with no clock. Its release passes these
    // two flops first, so the other flops leave reset together on one edge,
    // even when the release breaks the first flop's recovery time.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // synchronise ENABLE
    always_ff @(posedge CLK or negedge reset_sync) begin
        if (!reset_sync) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= ENABLE;
            enable_sync <= enable_meta;
        end
    end

    // step through the power-up order
    always_ff @(posedge CLK or negedge reset_sync) begin
        if (!reset_sync) begin
            state   <= OFF;
            count   <= '0;
            EN_BIAS <= 1'b0;
            EN_PA   <= 1'b0;
            EN_DISC <= 1'b0;
            HIT_EN  <= 1'b0;
        end else if (enable_sync && state != DISARM) begin
            case (state)
                OFF: begin
                    state   <= BIAS_UP;
                    count   <= '0;
                    EN_BIAS <= 1'b1;
                end
                BIAS_UP: begin
                    if (count == COUNT_WIDTH'(PA_DELAY - 1)) begin
                        state <= PREAMP_UP;
                        count <= '0;
                        EN_PA <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                PREAMP_UP: begin
                    if (count == COUNT_WIDTH'(DISC_DELAY - 1)) begin
                        state   <= DISC_UP;
                        count   <= '0;
                        EN_DISC <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                DISC_UP: begin
                    if (count == COUNT_WIDTH'(ARM_DELAY - 1)) begin
                        state  <= ARMED;
                        count  <= '0;
                        HIT_EN <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                ARMED: begin
                    count <= '0;
                end
                default: begin
                    state <= OFF;
                    count <= '0;
                end
            endcase
        end else begin
            // Mask hits one cycle before the analog enables drop together.
            // DISARM always passes through OFF, so a re-enable starts over.
            // An unknown ENABLE in simulation takes this branch and keeps
            // every output low.
            count  <= '0;
            HIT_EN <= 1'b0;
            if (state == OFF || state == DISARM) begin
                state   <= OFF;
                EN_BIAS <= 1'b0;
                EN_PA   <= 1'b0;
                EN_DISC <= 1'b0;
            end else begin
                state <= DISARM;
            end
        end
    end

endmodule
