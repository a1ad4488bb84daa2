// Wake-up sequencer reset test

`timescale 1ns/1ps

module reset_test;

    localparam real PERIOD   = 25.0;
    localparam int  CASES    = 20;
    localparam real WATCHDOG = 1.0e5;

    int unknowns = 0;
    int samples  = 0;
    int finished = 0;

    task automatic tally(input string name, input int case_samples, input int case_unknowns);
        $display("reset: %s, %0d samples, %0d unknown or wrong", name, case_samples,
                 case_unknowns);
        samples  += case_samples;
        unknowns += case_unknowns;
        finished++;
    endtask

    // Every case shares this clock once its own clock runs.
    logic clean = 1'b0;

    always #(PERIOD / 2.0) clean = ~clean;

    // clock stopped at 0, 1, x and z, then running
    // ENABLE at 0, 1, x and z
    localparam logic [3:0] LEVELS = 4'bzx10;

    for (genvar c = 0; c < 5; c++) begin : clock
        for (genvar e = 0; e < 4; e++) begin : enable
            reset_case #(
                .CLOCK_MODE  (c),
                .ENABLE_LEVEL(LEVELS[e])
            ) check (
                .clean(clean)
            );
        end
    end

    initial begin
        $display("reset: %0d cases, CLK stopped at 0, 1, x, z or running, ENABLE at 0, 1, x, z",
                 CASES);
        $display("reset: RST_N from x to 0 at 5 ns, released at 107 ns, reset again from armed at 2010 ns");
        fork
            begin
                wait (finished == CASES);
            end
            begin
                #(WATCHDOG);
                $fatal(1, "reset test still running after %0.0f ns", WATCHDOG);
            end
        join_any
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

module reset_case #(
    parameter int   CLOCK_MODE   = 4,
    parameter logic ENABLE_LEVEL = 1'b0
) (
    input logic clean
);

    localparam logic [3:0] STOPPED = 4'bzx10;
    localparam int  RUNNING = 4;
    localparam int  PRINTED = 3;
    localparam real END_NS  = 2510.0;

    logic CLK;
    logic RST_N  = 1'bx;
    logic ENABLE = ENABLE_LEVEL;
    bit   free   = CLOCK_MODE == RUNNING;
    wire  EN_BIAS;
    wire  EN_PA;
    wire  EN_DISC;
    wire  HIT_EN;

    wake_sequencer dut (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .ENABLE (ENABLE),
        .EN_BIAS(EN_BIAS),
        .EN_PA  (EN_PA),
        .EN_DISC(EN_DISC),
        .HIT_EN (HIT_EN)
    );

    // Procedural so that a stopped z stays z on CLK.
    always @* begin
        if (free)
            CLK = clean;
        else if (CLOCK_MODE == RUNNING)
            CLK = 1'b0;
        else
            CLK = STOPPED[CLOCK_MODE];
    end

    int    samples  = 0;
    int    unknowns = 0;
    string name;

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    // expected outputs at a time
    // Rounds 1 and 3 keep the case's CLK and ENABLE through the release, so
    // only a running clock with ENABLE high raises EN_BIAS, on the fifth edge
    // after the release at 107 ns: two for the reset synchroniser, two for
    // ENABLE's and one for the sequencer. Rounds 2 and 4 reset again with a
    // running clock and ENABLE low, release at 307 ns and raise ENABLE at 407 ns.
    function automatic logic [3:0] expected(input real time_ns);
        real offset;
        real since;

        offset = (time_ns >= 2000.0) ? 2000.0 : 0.0;
        since  = time_ns - offset;
        if (since < 300.0)
            return {3'b000, CLOCK_MODE == RUNNING && ENABLE_LEVEL === 1'b1 && since > 212.5};
        return {since > 1737.5, since > 1412.5, since > 662.5, since > 462.5};
    endfunction

    // sample every output each nanosecond, 0.1 ns off the grid of edges
    // Sampling pauses from 2000 to 2010 ns, where the case sets its own CLK
    // and ENABLE on an armed sequencer before the reset.
    initial begin
        logic [3:0] seen;
        logic [3:0] want;

        wait_until(5.1);
        while ($realtime < END_NS) begin
            if ($realtime < 2000.0 || $realtime > 2010.0) begin
                seen = {HIT_EN, EN_DISC, EN_PA, EN_BIAS};
                want = expected($realtime);
                for (int i = 0; i < 4; i++) begin
                    samples++;
                    if (seen[i] !== want[i]) begin
                        unknowns++;
                        if (unknowns <= PRINTED)
                            $display("reset: %s, at %0.1f ns output %0d is %b, not %b", name,
                                     $realtime, i, seen[i], want[i]);
                    end
                end
            end
            #1.0;
        end
    end

    // stimulus
    initial begin
        if (CLOCK_MODE == RUNNING)
            name = $sformatf("CLK running, ENABLE %b", ENABLE_LEVEL);
        else
            name = $sformatf("CLK stopped at %b, ENABLE %b", STOPPED[CLOCK_MODE], ENABLE_LEVEL);

        // round 1: from power-up
        wait_until(5.0);
        RST_N = 1'b0;
        wait_until(107.0);
        RST_N = 1'b1;

        // round 2: clean reset and wake-up
        wait_until(300.0);
        RST_N  = 1'b0;
        free   = 1'b1;
        ENABLE = 1'b0;
        wait_until(307.0);
        RST_N = 1'b1;
        wait_until(407.0);
        ENABLE = 1'b1;

        // round 3: from armed
        wait_until(2005.0);
        ENABLE = ENABLE_LEVEL;
        wait_until(2006.0);
        free = CLOCK_MODE == RUNNING;
        wait_until(2010.0);
        RST_N = 1'b0;
        wait_until(2107.0);
        RST_N = 1'b1;

        // round 4: clean reset and wake-up
        wait_until(2300.0);
        RST_N  = 1'b0;
        free   = 1'b1;
        ENABLE = 1'b0;
        wait_until(2307.0);
        RST_N = 1'b1;
        wait_until(2407.0);
        ENABLE = 1'b1;

        wait_until(END_NS + 1.0);
        reset_test.tally(name, samples, unknowns);
    end

endmodule
