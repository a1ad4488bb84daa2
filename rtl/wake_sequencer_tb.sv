// Wake-up sequencer testbench

`timescale 1ns/1ps

module wake_sequencer_tb;

    localparam real PERIOD      = 25.0;
    localparam int  PA_CYCLES   = 8;
    localparam int  DISC_CYCLES = 30;
    localparam int  ARM_CYCLES  = 13;
    localparam int  PA_AGE      = PA_CYCLES;
    localparam int  DISC_AGE    = PA_CYCLES + DISC_CYCLES;
    localparam int  HIT_AGE     = PA_CYCLES + DISC_CYCLES + ARM_CYCLES;
    localparam int  HYPOTHESES  = 16;
    localparam int  PRINTED     = 20;
    localparam int  RANDOM_STEPS = 2000;
    localparam real WATCHDOG_NS = 5.0e7;

    localparam int BIAS = 0;
    localparam int PA   = 1;
    localparam int DISC = 2;
    localparam int HIT  = 3;

    // reference model
    // The model counts the age of a wake-up from the edge that raised EN_BIAS
    // and derives every output from that age. ENABLE and the release of RST_N
    // reach it through two-edge pipelines, so an input that changes in the same
    // time step as an edge forks the model in two, and the sequencer must
    // follow one branch.
    typedef enum logic [1:0] {
        IDLE,
        RUN,
        DROP
    } phase_t;

    typedef struct packed {
        logic [1:0] released;
        logic [1:0] enable_pipe;
        phase_t     phase;
        logic [7:0] age;
        logic [2:0] held;
    } model_t;

    function automatic logic [3:0] model_outputs(input model_t m);
        case (m.phase)
            RUN:     return {m.age >= HIT_AGE, m.age >= DISC_AGE, m.age >= PA_AGE, 1'b1};
            DROP:    return {1'b0, m.held};
            default: return 4'b0000;
        endcase
    endfunction

    function automatic model_t model_step(input model_t m, input logic reset_high,
                                          input logic enable_level);
        model_t     next;
        logic [3:0] now;
        logic       seen;

        if (!reset_high)
            return '0;
        next = m;
        next.released = (m.released == 2'd2) ? 2'd2 : m.released + 2'd1;
        if (m.released != 2'd2)
            return next;

        seen = m.enable_pipe[1];
        next.enable_pipe = {m.enable_pipe[0], enable_level};
        now = model_outputs(m);
        case (m.phase)
            IDLE: begin
                if (seen) begin
                    next.phase = RUN;
                    next.age   = '0;
                end
            end
            RUN: begin
                if (!seen) begin
                    next.phase = DROP;
                    next.held  = now[2:0];
                end else if (m.age != 8'hff) begin
                    next.age = m.age + 8'd1;
                end
            end
            default: begin
                next.phase = IDLE;
                next.age   = '0;
                next.held  = '0;
            end
        endcase
        return next;
    endfunction

    // sequencer
    logic CLK    = 1'b0;
    logic RST_N  = 1'b1;
    logic ENABLE = 1'b0;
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

    wire [3:0] outputs = {HIT_EN, EN_DISC, EN_PA, EN_BIAS};

    always #(PERIOD / 2.0) CLK = ~CLK;

    // bookkeeping
    int     failures      = 0;
    int     checks        = 0;
    int     edge_count    = 0;
    real    edge_time     = -1.0;
    real    enable_time   = -1.0;
    real    reset_time    = -1.0;
    logic   enable_before = 1'b0;
    bit     started       = 1'b0;
    bit     lost          = 1'b0;
    model_t branch [HYPOTHESES];
    int     branches      = 0;
    int     rise_edge [4];
    int     fall_edge [4];
    real    rise_time [4];
    real    hit_fall_time = -1.0;
    real    drop_time     = -1.0;
    int     group_checks;
    int     group_failures;

    function automatic string output_name(input int index);
        case (index)
            BIAS:    return "EN_BIAS";
            PA:      return "EN_PA";
            DISC:    return "EN_DISC";
            default: return "HIT_EN";
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        else if (failures == PRINTED + 1)
            $display("bench: further failures are counted and not printed");
    endtask

    task automatic check(input bit good, input string message);
        checks++;
        if (!good)
            fail(message);
    endtask

    task automatic clear_events;
        for (int i = 0; i < 4; i++) begin
            rise_edge[i] = -1;
            fall_edge[i] = -1;
            rise_time[i] = -1.0;
        end
    endtask

    // drive the inputs
    task automatic drive_enable(input logic level);
        enable_before = ENABLE;
        enable_time   = $realtime;
        ENABLE        = level;
    endtask

    task automatic drive_reset(input logic level);
        reset_time = $realtime;
        RST_N      = level;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // A phase of 0 puts the change in the same time step as the edge.
    task automatic at_phase(input real phase_ns);
        @(posedge CLK);
        if (phase_ns > 0.0)
            #(phase_ns);
    endtask

    task automatic until_edge(input int target);
        while (edge_count < target)
            @(posedge CLK);
    endtask

    // assert RST_N and check the outputs with no clock edge
    task automatic assert_reset(input real phase_ns);
        int edges;

        at_phase(phase_ns);
        drive_reset(1'b0);
        edges = edge_count;
        #0.1;
        check(edge_count == edges, "a clock edge fell inside the reset check");
        check(outputs === 4'b0000,
              $sformatf("outputs %b 0.1 ns after RST_N fell, not 0000", outputs));
    endtask

    // reset, release away from the edge, ENABLE low
    task automatic clean_start;
        assert_reset(6.0);
        drive_enable(1'b0);
        cycles(1);
        at_phase(7.0);
        drive_reset(1'b1);
        cycles(4);
        clear_events();
    endtask

    // raise ENABLE and return the edge before it
    task automatic raise_enable(input real phase_ns, output int edge_before);
        at_phase(phase_ns);
        edge_before = edge_count;
        drive_enable(1'b1);
    endtask

    task automatic start_group(input string title);
        $display("bench: %s", title);
        group_checks   = checks;
        group_failures = failures;
    endtask

    task automatic end_group;
        $display("bench:   %0d checks, %0d failures", checks - group_checks,
                 failures - group_failures);
    endtask

    // follow the model on every edge
    // The model steps 1 ps after the edge, once the sequencer has settled.
    // Stimulus never changes inside that 1 ps.
    always @(posedge CLK) begin
        edge_count++;
        edge_time = $realtime;
        #0.001;
        step_model();
    end

    always @(negedge RST_N) begin
        started    = 1'b1;
        lost       = 1'b0;
        branch[0]  = '0;
        branches   = 1;
    end

    task automatic step_model;
        model_t     next [HYPOTHESES];
        int         count;
        logic [1:0] reset_choices;
        logic [1:0] enable_choices;
        int         reset_count;
        int         enable_count;
        model_t     candidate;
        bit         known;
        int         kept;

        if (!started)
            return;
        check(enable_time <= edge_time && reset_time <= edge_time,
              "stimulus changed inside the model's 1 ps slot");

        // fork on inputs that moved with the edge
        reset_choices  = {1'b0, RST_N === 1'b1};
        reset_count    = 1;
        if (RST_N === 1'b1 && reset_time == edge_time) begin
            reset_choices = 2'b01;
            reset_count   = 2;
        end
        enable_choices = {1'b0, ENABLE};
        enable_count   = 1;
        if (enable_time == edge_time && enable_before !== ENABLE) begin
            enable_choices = {enable_before, ENABLE};
            enable_count   = 2;
        end

        count = 0;
        for (int b = 0; b < branches; b++)
            for (int r = 0; r < reset_count; r++)
                for (int e = 0; e < enable_count; e++) begin
                    candidate = model_step(branch[b], reset_choices[r], enable_choices[e]);
                    known = 1'b0;
                    for (int n = 0; n < count; n++)
                        if (next[n] == candidate)
                            known = 1'b1;
                    if (!known) begin
                        if (count == HYPOTHESES) begin
                            fail("model forked into too many branches");
                        end else begin
                            next[count] = candidate;
                            count++;
                        end
                    end
                end

        // keep the branches the sequencer agrees with
        if (lost) begin
            branches = 0;
        end else begin
            kept = 0;
            for (int n = 0; n < count; n++)
                if (model_outputs(next[n]) === outputs) begin
                    branch[kept] = next[n];
                    kept++;
                end
            checks++;
            if (kept == 0) begin
                candidate = next[0];
                fail($sformatf("outputs %b, model expects %b (age %0d), model stops until the next reset",
                               outputs, model_outputs(candidate), candidate.age));
                lost = 1'b1;
            end
            branches = kept;
        end

        check_outputs("at an edge");
    endtask

    // invariants
    task automatic check_outputs(input string where);
        if (!started)
            return;
        checks++;
        if ($isunknown(outputs))
            fail($sformatf("outputs %b %s", outputs, where));
        else if ((EN_PA && !EN_BIAS) || (EN_DISC && !EN_PA) || (HIT_EN && !EN_DISC))
            fail($sformatf("outputs %b out of order %s", outputs, where));
    endtask

    always @(outputs) begin
        if (started && RST_N === 1'b1 && $realtime != edge_time)
            fail($sformatf("outputs changed to %b between clock edges", outputs));
        #0.001;
        check_outputs("after a change");
    end

    always @(negedge EN_BIAS or negedge EN_PA or negedge EN_DISC) begin
        drop_time = $realtime;
        #0.001;
        if (started && RST_N === 1'b1)
            check(HIT_EN === 1'b0 && hit_fall_time != drop_time,
                  "an analog enable fell while HIT_EN was high");
    end

    always @(negedge HIT_EN) hit_fall_time = $realtime;

    // record output edges by clock edge
    always @(posedge EN_BIAS) begin rise_edge[BIAS] = edge_count; rise_time[BIAS] = $realtime; end
    always @(posedge EN_PA)   begin rise_edge[PA]   = edge_count; rise_time[PA]   = $realtime; end
    always @(posedge EN_DISC) begin rise_edge[DISC] = edge_count; rise_time[DISC] = $realtime; end
    always @(posedge HIT_EN)  begin rise_edge[HIT]  = edge_count; rise_time[HIT]  = $realtime; end
    always @(negedge EN_BIAS) fall_edge[BIAS] = edge_count;
    always @(negedge EN_PA)   fall_edge[PA]   = edge_count;
    always @(negedge EN_DISC) fall_edge[DISC] = edge_count;
    always @(negedge HIT_EN)  fall_edge[HIT]  = edge_count;

    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "bench still running after %0.0f ns", WATCHDOG_NS);
    end

    // scenarios
    real    release_phases [$];
    integer seed = 20240611;

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic real dip_width(input int index);
        case (index)
            0:       return 1.0;
            1:       return 6.0;
            2:       return 12.5;
            3:       return 19.0;
            default: return 24.0;
        endcase
    endfunction

    initial begin
        int  enable_edge;
        int  release_edge;
        int  drop_edge;
        int  early;
        int  late;
        int  ignored;
        int  taken;
        real phase;

        for (int i = 0; i < 50; i++)
            release_phases.push_back(0.5 * i);
        release_phases.push_back(0.01);
        release_phases.push_back(PERIOD - 0.01);

        $display("bench: wake_sequencer, PA %0d, DISC %0d, ARM %0d cycles of %0.1f ns",
                 PA_CYCLES, DISC_CYCLES, ARM_CYCLES, PERIOD);
        cycles(1);

        // power-up order and counts
        start_group("power-up with ENABLE raised at every 1 ns phase of CLK");
        for (int p = 0; p < 25; p++) begin
            clean_start();
            raise_enable(p, enable_edge);
            cycles(HIT_AGE + 6);
            if (p == 0)
                check(rise_edge[BIAS] == enable_edge + 2 || rise_edge[BIAS] == enable_edge + 3,
                      $sformatf("EN_BIAS %0d edges after ENABLE on the edge, not 2 or 3",
                                rise_edge[BIAS] - enable_edge));
            else begin
                check(rise_edge[BIAS] == enable_edge + 3,
                      $sformatf("EN_BIAS %0d edges after the edge before ENABLE, not 3",
                                rise_edge[BIAS] - enable_edge));
                check(rise_time[BIAS] - enable_time > 3.0 * PERIOD - p - 0.001
                      && rise_time[BIAS] - enable_time < 3.0 * PERIOD - p + 0.001,
                      $sformatf("ENABLE to EN_BIAS %0.3f ns, not %0.3f ns",
                                rise_time[BIAS] - enable_time, 3.0 * PERIOD - p));
            end
            check(rise_edge[PA] - rise_edge[BIAS] == PA_CYCLES,
                  $sformatf("EN_PA %0d cycles after EN_BIAS", rise_edge[PA] - rise_edge[BIAS]));
            check(rise_edge[DISC] - rise_edge[PA] == DISC_CYCLES,
                  $sformatf("EN_DISC %0d cycles after EN_PA", rise_edge[DISC] - rise_edge[PA]));
            check(rise_edge[HIT] - rise_edge[DISC] == ARM_CYCLES,
                  $sformatf("HIT_EN %0d cycles after EN_DISC", rise_edge[HIT] - rise_edge[DISC]));

            at_phase(5.0);
            drop_edge = edge_count;
            drive_enable(1'b0);
            cycles(6);
            check(fall_edge[HIT] == drop_edge + 3,
                  $sformatf("HIT_EN fell %0d edges after the edge before ENABLE fell, not 3",
                            fall_edge[HIT] - drop_edge));
            for (int i = BIAS; i <= DISC; i++)
                check(fall_edge[i] == fall_edge[HIT] + 1,
                      $sformatf("%s fell %0d edges after HIT_EN, not 1", output_name(i),
                                fall_edge[i] - fall_edge[HIT]));
        end
        end_group();

        // disable at every count, re-enable after 1 to 4 cycles
        start_group("disable at every count of the wake-up, re-enable 1 to 4 cycles later");
        for (int k = -2; k <= HIT_AGE + 2; k++)
            for (int low = 1; low <= 4; low++) begin
                clean_start();
                raise_enable(8.0, enable_edge);
                until_edge(enable_edge + 3 + k);
                #9.0;
                drive_enable(1'b0);
                cycles(low - 1);
                at_phase(9.0);
                drive_enable(1'b1);
                cycles(HIT_AGE + 8);
                check(HIT_EN === 1'b1, "not armed after the re-enable");
                at_phase(9.0);
                drive_enable(1'b0);
                cycles(5);
            end
        end_group();

        // dips shorter than a cycle
        start_group("ENABLE low for 1 to 24 ns at every 1 ns phase, armed and waking");
        ignored = 0;
        taken   = 0;
        for (int armed = 0; armed < 2; armed++)
            for (int width = 0; width < 5; width++)
                for (int p = 0; p < 25; p++) begin
                    clean_start();
                    raise_enable(8.0, enable_edge);
                    until_edge(enable_edge + 3 + (armed ? HIT_AGE + 9 : 20));
                    clear_events();
                    if (p > 0)
                        #(p);
                    drive_enable(1'b0);
                    #(dip_width(width));
                    drive_enable(1'b1);
                    cycles(HIT_AGE + 8);
                    check(HIT_EN === 1'b1, "not armed after a short dip");
                    if (fall_edge[HIT] < 0 && fall_edge[BIAS] < 0)
                        ignored++;
                    else
                        taken++;
                end
        $display("bench:   %0d dips ignored, %0d taken as a disable", ignored, taken);
        end_group();

        // pulses shorter than a cycle
        start_group("ENABLE high for 1 to 24 ns at every 1 ns phase, from off");
        ignored = 0;
        taken   = 0;
        for (int width = 0; width < 5; width++)
            for (int p = 0; p < 25; p++) begin
                clean_start();
                at_phase(p);
                drive_enable(1'b1);
                #(dip_width(width));
                drive_enable(1'b0);
                cycles(8);
                check(rise_edge[PA] < 0 && rise_edge[DISC] < 0 && rise_edge[HIT] < 0,
                      "a short pulse raised more than EN_BIAS");
                check(outputs === 4'b0000, "outputs not low after a short pulse");
                if (rise_edge[BIAS] < 0)
                    ignored++;
                else
                    taken++;
            end
        $display("bench:   %0d pulses ignored, %0d taken as an enable and a disable", ignored, taken);
        end_group();

        // reset in every state, released at every phase
        start_group($sformatf("reset in every state, released at %0d phases of CLK, one edge of slack only on the edge",
                              release_phases.size()));
        early = 0;
        late  = 0;
        for (int where = 0; where < 7; where++)
            for (int r = 0; r < release_phases.size(); r++)
                for (int held = 0; held < 2; held++) begin
                    clean_start();
                    raise_enable(8.0, enable_edge);
                    case (where)
                        0: until_edge(enable_edge + 3 + 3);
                        1: until_edge(enable_edge + 3 + 20);
                        2: until_edge(enable_edge + 3 + 45);
                        3: until_edge(enable_edge + 3 + HIT_AGE + 4);
                        4: begin
                            until_edge(enable_edge + 3 + HIT_AGE + 2);
                            at_phase(9.0);
                            drive_enable(1'b0);
                            cycles(2);
                        end
                        5: begin
                            until_edge(enable_edge + 3 + HIT_AGE + 2);
                            at_phase(9.0);
                            drive_enable(1'b0);
                            cycles(4);
                        end
                        default: begin
                            until_edge(enable_edge + 3 + 30);
                            assert_reset(11.0);
                            at_phase(3.0);
                            drive_reset(1'b1);
                        end
                    endcase
                    assert_reset(11.0);
                    if (!held)
                        drive_enable(1'b0);
                    else if (ENABLE !== 1'b1)
                        drive_enable(1'b1);
                    clear_events();
                    cycles(2);
                    at_phase(release_phases[r]);
                    release_edge = edge_count;
                    drive_reset(1'b1);
                    if (held) begin
                        cycles(7);
                        if (release_phases[r] == 0.0) begin
                            check(rise_edge[BIAS] == release_edge + 4
                                  || rise_edge[BIAS] == release_edge + 5,
                                  $sformatf("EN_BIAS %0d edges after a release on the edge",
                                            rise_edge[BIAS] - release_edge));
                            if (rise_edge[BIAS] == release_edge + 4)
                                early++;
                            else
                                late++;
                        end else begin
                            check(rise_edge[BIAS] == release_edge + 5,
                                  $sformatf("EN_BIAS %0d edges after the edge before release, not 5",
                                            rise_edge[BIAS] - release_edge));
                        end
                        cycles(HIT_AGE);
                    end else begin
                        cycles(6);
                        check(outputs === 4'b0000, "outputs rose after release with ENABLE low");
                        raise_enable(13.0, enable_edge);
                        cycles(HIT_AGE + 4);
                    end
                    check(HIT_EN === 1'b1, "not armed after reset and release");
                end
        $display("bench:   releases on the edge: %0d seen at that edge, %0d one edge later",
                 early, late);
        end_group();

        // random stimulus with a fixed seed
        start_group($sformatf("%0d random steps of ENABLE and RST_N, seed %0d", RANDOM_STEPS, seed));
        clean_start();
        for (int n = 0; n < RANDOM_STEPS; n++) begin
            cycles(draw(70));
            phase = draw(50) * 0.5;
            if (draw(10) == 0) begin
                assert_reset(phase);
                cycles(draw(4));
                at_phase(draw(50) * 0.5);
                drive_reset(1'b1);
            end else begin
                at_phase(phase);
                drive_enable(!ENABLE);
            end
        end
        cycles(HIT_AGE + 8);
        end_group();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
