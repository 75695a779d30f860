`timescale 1ns / 1ps

// Reset test of annbuf_trim: no output may be X or Z once reset has been asserted

module annbuf_trim_reset_tb;

    localparam real PERIOD = 100.0;
    localparam logic [4:0] MID_SCALE = 5'd16;
    // A search takes 149 clocks from start, so 400 bounds the wait for done.
    localparam int LONGEST_SEARCH = 400;
    // Clocks from the edge before start to the reset, with trim rising at 3 and done at 149
    int stops[9] = '{3, 7, 10, 30, 37, 40, 100, 148, 150};

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp;
    logic       trim;
    logic       open;
    logic [4:0] code;
    logic       done;

    annbuf_trim search (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .cmp  (cmp),
        .trim (trim),
        .open (open),
        .code (code),
        .done (done)
    );

    // Stimulus modes
    bit         ticking;
    bit         following;
    logic [4:0] target;

    always #(PERIOD / 2) if (ticking) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    // The buffer seen through the slicer: out stays high while the trial code is at or below the target.
    always @(code or following or target) if (following) cmp = (code <= target);

    // Output watch, every nanosecond and on every change
    string scenario;
    bit    watching;
    bit    [3:0] seen;
    bit    faulty;
    int    unknown;
    int    wrong;
    int    scenarios;

    task automatic look;
        if (!watching) return;
        if ($isunknown(trim) && !seen[0]) begin
            seen[0] = 1;
            $display("%s: trim is %b at %0t ps", scenario, trim, $time);
        end
        if ($isunknown(open) && !seen[1]) begin
            seen[1] = 1;
            $display("%s: open is %b at %0t ps", scenario, open, $time);
        end
        if ($isunknown(code) && !seen[2]) begin
            seen[2] = 1;
            $display("%s: code is %b at %0t ps", scenario, code, $time);
        end
        if ($isunknown(done) && !seen[3]) begin
            seen[3] = 1;
            $display("%s: done is %b at %0t ps", scenario, done, $time);
        end
    endtask

    always #1 look();
    always @(trim or open or code or done) #0 look();

    // Scenario framing
    task automatic begin_scenario(input string name);
        scenario = name;
        seen = '0;
        faulty = 0;
        scenarios++;
    endtask

    task automatic end_scenario;
        unknown += $countones(seen);
        wrong += faulty;
        if (faulty)
            $display("%s: %0d outputs unknown, misbehaved", scenario, $countones(seen));
        else
            $display("%s: %0d outputs unknown", scenario, $countones(seen));
    endtask

    task automatic assert_reset;
        following = 0;
        rst_n = 1'b0;
        #0.001 watching = 1;
    endtask

    // Outputs must sit at their reset values while rst_n is low.
    task automatic expect_reset_values;
        if ((trim !== 1'b0 || open !== 1'b0 || done !== 1'b0 || code !== MID_SCALE) && !faulty) begin
            faulty = 1;
            $display("%s: in reset trim %b open %b code %b done %b", scenario, trim, open, code, done);
        end
    endtask

    // Garbage on the inputs for count steps of 7 to 19 ns each
    task automatic scramble(input int count, input bit with_clock);
        logic [1:0] pick;
        for (int step = 0; step < count; step++) begin
            #($urandom_range(19, 7));
            pick = $urandom_range(3, 0);
            start = pick == 0 ? 1'b0 : pick == 1 ? 1'b1 : pick == 2 ? 1'bx : 1'bz;
            pick = $urandom_range(3, 0);
            cmp = pick == 0 ? 1'b0 : pick == 1 ? 1'b1 : pick == 2 ? 1'bx : 1'bz;
            if (with_clock) begin
                pick = $urandom_range(3, 0);
                clk = pick == 0 ? 1'b0 : pick == 1 ? 1'b1 : pick == 2 ? 1'bx : 1'bz;
            end
            if (step % 4 == 0) expect_reset_values();
        end
    endtask

    // Known inputs and a running clock, then rst_n released off the clock edge
    task automatic release_reset(input logic start_level);
        following = 0;
        start = start_level;
        cmp = 1'b0;
        clk = 1'b0;
        ticking = 1;
        repeat (3) @(posedge clk);
        expect_reset_values();
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // One search against target, started by a pulse unless start is already high
    task automatic run_search(input logic [4:0] goal);
        int clocks;
        target = goal;
        following = 1;
        if (start !== 1'b1) begin
            repeat (2) @(posedge clk);
            #(PERIOD / 3) start = 1'b1;
            repeat (3) @(posedge clk);
            #(PERIOD / 3) start = 1'b0;
        end
        clocks = 0;
        while (done !== 1'b1 && clocks < LONGEST_SEARCH) begin
            @(posedge clk);
            clocks++;
        end
        start = 1'b0;
        if ((done !== 1'b1 || code !== goal) && !faulty) begin
            faulty = 1;
            $display("%s: search for code %0d ended with done %b, code %b", scenario, goal, done, code);
        end
        repeat (5) @(posedge clk);
    endtask

    // Start a search and stop it after clocks clocks, a quarter period past the edge
    task automatic search_for(input int clocks);
        target = 5'd21;
        following = 1;
        @(posedge clk);
        #(PERIOD / 3) start = 1'b1;
        repeat (clocks) @(posedge clk);
        #(PERIOD / 4);
    endtask

    int seed;

    initial begin
        seed = 1;
        void'($urandom(seed));
        clk = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        cmp = 1'bx;
        target = '0;

        // Power-up with every input X, then Z, then toggling
        begin_scenario("power_up");
        #5 assert_reset();
        #200 expect_reset_values();
        {clk, start, cmp} = 3'bzzz;
        #200 expect_reset_values();
        scramble(60, 1);
        release_reset(1'b0);
        repeat (10) @(posedge clk);
        run_search(5'd9);
        end_scenario();

        // start held high through reset counts as a rising edge
        begin_scenario("start_high");
        assert_reset();
        start = 1'b1;
        repeat (20) begin
            #($urandom_range(19, 7)) cmp = $urandom_range(1, 0);
        end
        release_reset(1'b1);
        run_search(5'd26);
        end_scenario();

        // Reset in each phase of a search (settle, closed, open, between bits, after done), with garbage
        // inputs during it
        foreach (stops[index]) begin
            begin_scenario($sformatf("reset_at_clock_%0d", stops[index]));
            search_for(stops[index]);
            assert_reset();
            ticking = 0;
            scramble(30, index % 2 == 0);
            release_reset(1'b0);
            run_search(5'(3 * index + 1));
            end_scenario();
        end

        // A 1 ns pulse on rst_n while the clock runs
        begin_scenario("short_pulse");
        search_for(50);
        assert_reset();
        #1 rst_n = 1'b1;
        start = 1'b0;
        run_search(5'd0);
        end_scenario();

        // rst_n released on a clock edge
        begin_scenario("release_on_edge");
        assert_reset();
        start = 1'b0;
        cmp = 1'b0;
        @(posedge clk);
        rst_n = 1'b1;
        run_search(5'd31);
        end_scenario();

        $display("scenarios = %0d", scenarios);
        $display("wrong = %0d", wrong);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
