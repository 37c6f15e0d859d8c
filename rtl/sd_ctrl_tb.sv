// Self-checking testbench of sd_ctrl against a behavioural model, random stimulus.

`timescale 1ns / 1ps

module sd_ctrl_tb #(parameter integer SEED = 20_610);

    localparam integer CLOCKS       = 6000;
    localparam integer PERIOD_PS    = 31_250;   // 32 MHz
    localparam integer HALF_PS      = PERIOD_PS / 2;
    localparam integer CHECK_PS     = 8000;     // after every clock edge
    localparam integer READY_CLOCKS = 66;
    localparam integer RECOVERY_PS  = 1000;
    localparam integer REMOVAL_PS   = 100;
    localparam integer NEVER        = 1 << 30;
    localparam integer MESSAGES     = 12;

    logic       clk = 1'b0;
    logic       pd;
    logic       test = 1'b0;
    logic       q = 1'b0;
    logic [3:0] trim_in = 4'd0;
    logic       dout;
    logic       ready;
    logic [3:0] trim;

    sd_ctrl dut (
        .clk(clk), .pd(pd), .test(test), .q(q), .trim_in(trim_in),
        .dout(dout), .ready(ready), .trim(trim)
    );

    integer seed = SEED;
    integer failures = 0;
    integer checks = 0;
    integer releases = 0;
    integer near_releases = 0;
    integer ready_rises = 0;
    integer test_loads = 0;

    function automatic integer draw(input integer low, input integer high);
        draw = low + {$random(seed)} % (high - low + 1);
    endfunction

    function automatic integer now_ps();
        now_ps = $rtoi($realtime * 1000.0 + 0.5);
    endfunction

    // Rising edge i (from 1) falls at i * PERIOD_PS - HALF_PS.
    function automatic integer rising_edges_by(input integer time_ps);
        rising_edges_by = (time_ps + HALF_PS) / PERIOD_PS;
    endfunction

    function automatic integer rising_edge_time(input integer number);
        rising_edge_time = number * PERIOD_PS - HALF_PS;
    endfunction

    task automatic wait_until(input integer time_ps);
        #((time_ps - now_ps()) / 1000.0);
    endtask

    // CLOCK
    initial forever #(HALF_PS / 1000.0) clk = ~clk;

    // REFERENCE MODEL
    // A release less than RECOVERY_PS before a rising edge or REMOVAL_PS after
    // it may be taken by the first synchroniser stage at that edge or at the
    // next (sg13g2_dfrbp_1 in the slow library needs up to 0.80 ns and 0.03 ns),
    // so the model follows both schedules and drops each one as soon as the
    // outputs leave it. Any other release is taken at the first rising edge
    // after it, with no tolerance.
    integer     first_edge [2];
    logic       alive      [2];
    logic       model_dout [2];
    logic       model_ready[2];
    logic [3:0] model_trim [2];

    task automatic reset_model();
        for (int h = 0; h < 2; h++) begin
            first_edge[h]  = NEVER;
            alive[h]       = (h == 0);
            model_dout[h]  = 1'b0;
            model_ready[h] = 1'b0;
            model_trim[h]  = 4'd0;
        end
    endtask

    initial reset_model();

    always @(posedge pd) reset_model();

    always @(negedge pd) begin : release_edge
        integer t, last;
        t    = now_ps();
        last = rising_edges_by(t);
        releases++;
        if (t - rising_edge_time(last) <= REMOVAL_PS) begin
            first_edge[0] = last;
            first_edge[1] = last + 1;
            alive[1]      = 1'b1;
            near_releases++;
        end else if (rising_edge_time(last + 1) - t <= RECOVERY_PS) begin
            first_edge[0] = last + 1;
            first_edge[1] = last + 2;
            alive[1]      = 1'b1;
            near_releases++;
        end else begin
            first_edge[0] = last + 1;
            first_edge[1] = last + 1;
        end
    end

    // n counts the rising edges taken since the release. The synchroniser
    // holds the rest of the logic in reset for the first two.
    always @(posedge clk) if (!pd) begin
        for (int h = 0; h < 2; h++) begin : rising
            integer n;
            n = rising_edges_by(now_ps()) - first_edge[h] + 1;
            if (n >= 3 && (n <= READY_CLOCKS || test)) model_trim[h] = trim_in;
            model_ready[h] = (n >= READY_CLOCKS);
        end
    end

    always @(negedge clk) if (!pd) begin
        for (int h = 0; h < 2; h++) begin : falling
            integer n;
            n = rising_edges_by(now_ps()) - first_edge[h] + 1;
            if (n >= 2) model_dout[h] = q;
        end
    end

    // CHECKS
    task automatic check_outputs();
        logic matched[2];
        checks++;
        for (int h = 0; h < 2; h++)
            matched[h] = alive[h] && dout === model_dout[h] && ready === model_ready[h]
                         && trim === model_trim[h];
        if (matched[0] || matched[1]) begin
            alive[0] = matched[0];
            alive[1] = matched[1];
        end else begin
            integer h;
            h = alive[0] ? 0 : 1;
            failures++;
            if (failures <= MESSAGES)
                $display("mismatch at %0.3f ns: dout %b ready %b trim %h, expected dout %b ready %b trim %h",
                         $realtime, dout, ready, trim, model_dout[h], model_ready[h], model_trim[h]);
        end
    endtask

    initial begin
        #(CHECK_PS / 1000.0);
        forever begin
            check_outputs();
            #(HALF_PS / 1000.0);
        end
    end

    // A second check inside every PD pulse catches a reset that waits for a clock.
    always @(posedge pd) begin
        #0.2;
        check_outputs();
    end

    always @(posedge ready) ready_rises++;

    always @(posedge clk) if (ready === 1'b1 && test) test_loads++;

    // DATA INPUTS
    // They change at least 2 ns from any clock edge, away from setup and hold.
    initial forever begin
        #(draw(2000, HALF_PS - 2000) / 1000.0);
        q = draw(0, 1);
        if (clk) begin
            trim_in = draw(0, 15);
            if (draw(0, 7) == 0) test = ~test;
        end
        @(clk);
    end

    // PD STIMULUS
    // Event times must stay clear of the check points, where a PD change would
    // race the comparison. Pulses and runs are at least 300 ps long.
    function automatic integer clear_of_checks(input integer time_ps);
        integer phase;
        phase = (time_ps - CHECK_PS) % HALF_PS;
        if (phase < 0) phase += HALF_PS;
        clear_of_checks = (phase > 50 && phase < HALF_PS - 50);
    endfunction

    function automatic integer event_time(input integer target, input integer earliest);
        integer t;
        do begin
            case (draw(0, 7))
                0:       t = rising_edge_time(target);
                1, 2, 3: t = rising_edge_time(target) + draw(-1500, 1500);
                default: t = rising_edge_time(target) + draw(-HALF_PS, HALF_PS);
            endcase
        end while (t < earliest || !clear_of_checks(t));
        event_time = t;
    endfunction

    initial begin : stimulus
        integer target, released, raised, width;

        #1 pd = 1'b1;
        raised = 1000;
        target = 3;
        while (target < CLOCKS - 300) begin
            released = event_time(target, raised + 300);
            wait_until(released);
            pd = 1'b0;

            case (draw(0, 3))
                0:       target = rising_edges_by(released) + draw(1, 60);
                1:       target = rising_edges_by(released) + draw(61, 70);
                default: target = rising_edges_by(released) + draw(70, 260);
            endcase
            raised = event_time(target, released + 300);
            wait_until(raised);
            pd = 1'b1;

            width = (draw(0, 1) == 0) ? draw(300, 2 * PERIOD_PS) : draw(300, 5 * PERIOD_PS);
            target = rising_edges_by(raised + width) + 1;
        end

        wait_until(rising_edge_time(CLOCKS));
        if (ready_rises < 10 || near_releases < 5 || test_loads < 10) begin
            failures++;
            $display("stimulus too weak: %0d READY rises, %0d releases near an edge, %0d TEST loads",
                     ready_rises, near_releases, test_loads);
        end
        $display("seed %0d, %0d clocks, %0d checks, %0d releases (%0d near an edge), %0d READY rises, %0d TEST loads",
                 SEED, CLOCKS, checks, releases, near_releases, ready_rises, test_loads);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
