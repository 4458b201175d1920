`timescale 1ns / 1ps
// encoder_reset_tb: pyrac_encoder from power-up with every input unknown. From
// the first assertion of rst_n on, code must be 0 or 1 in every bit at each
// nanosecond step and at each change, and 0 one step after every assertion:
// with clk running, held low and held high, since the MCU's reset may come
// with the clock stopped. therm is known before every release.

module encoder_reset_tb;

    logic        clk;
    logic        rst_n;
    logic [15:1] therm;
    logic [3:0]  code;

    bit running = 1'b0;   // clk toggles every 5 ns while set
    bit armed   = 1'b0;   // set at the first assertion of rst_n
    int checks   = 0;
    int failures = 0;

    pyrac_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    always #5 if (running) clk = ~clk;

    task automatic fail(string what);
        failures++;
        if (failures <= 20)
            $display("reset fail %s at %t: code %b", what, $realtime, code);
    endtask

    task automatic check_known(string what);
        checks++;
        if ($isunknown(code))
            fail({what, ", unknown"});
    endtask

    task automatic expect_code(logic [3:0] want, string what);
        checks++;
        if (code !== want)
            fail($sformatf("%s, want %0d", what, want));
    endtask

    // steps of 1 ns, code known at each
    task automatic wait_steps(int steps);
        repeat (steps) begin
            #1;
            if (armed)
                check_known("step");
        end
    endtask

    // steps of 1 ns, code 0 at each
    task automatic wait_cleared(int steps, string what);
        repeat (steps) begin
            #1 expect_code(4'd0, what);
        end
    endtask

    task automatic assert_reset(string what);
        rst_n = 1'b0;
        armed = 1'b1;
        #1 expect_code(4'd0, {what, ", one step after the assertion"});
    endtask

    // the ideal thermometer of k ones gives k
    function automatic logic [15:1] ones(int k);
        return 15'((1 << k) - 1);
    endfunction

    task automatic wait_rising_edge;
        @(posedge clk);
        #1 check_known("after an edge");
    endtask

    always @(code)
        if (armed)
            check_known("change");

    // and at every nanosecond, half a step away from the driven edges
    initial begin
        wait (armed);
        #0.5;
        forever #1 check_known("each nanosecond");
    end

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-up: clk, rst_n and therm unknown
        wait_steps(3);
        assert_reset("power-up, clk and therm unknown");
        wait_cleared(4, "power-up, in reset");

        // reset held with clk running and therm still unknown
        clk     = 1'b0;
        running = 1'b1;
        wait_cleared(32, "clk running, therm unknown, in reset");

        // known therm, release between edges, first edge registers it
        therm = ones(11);
        wait_cleared(6, "therm known, in reset");
        @(negedge clk);
        #2 rst_n = 1'b1;
        wait_cleared(2, "released, before the edge");
        wait_rising_edge();
        expect_code(4'd11, "first edge after the release");

        // assertion with clk running, clk high
        therm = ones(6);
        wait_rising_edge();
        expect_code(4'd6, "clk running");
        #1 assert_reset("clk running, clk high");
        wait_cleared(22, "clk running, in reset");
        therm = ones(13);
        @(negedge clk);
        #1 rst_n = 1'b1;
        wait_rising_edge();
        expect_code(4'd13, "after the release");

        // assertion with clk running, clk low
        @(negedge clk);
        #2 assert_reset("clk running, clk low");
        wait_cleared(15, "clk running, in reset");
        therm = ones(7);
        @(negedge clk);
        #3 rst_n = 1'b1;
        wait_rising_edge();
        expect_code(4'd7, "after the release");

        // assertion on a rising edge
        therm = ones(12);
        @(negedge clk);
        #4 therm = ones(3);
        @(posedge clk) rst_n = 1'b0;
        #1 expect_code(4'd0, "asserted on a rising edge, one step after the assertion");
        wait_cleared(10, "asserted on a rising edge, in reset");
        @(negedge clk);
        #1 rst_n = 1'b1;
        wait_rising_edge();
        expect_code(4'd3, "after the release");

        // clk held low
        therm = ones(14);
        wait_rising_edge();
        expect_code(4'd14, "before the clock stops");
        @(negedge clk) running = 1'b0;
        wait_steps(20);
        assert_reset("clk held low");
        wait_cleared(20, "clk held low, in reset");
        therm = ones(9);
        wait_cleared(3, "clk held low, in reset");
        rst_n = 1'b1;
        wait_cleared(20, "clk held low, released");
        running = 1'b1;
        wait_rising_edge();
        expect_code(4'd9, "first edge after the clock restarts");

        // clk held high
        running = 1'b0;
        wait_steps(20);
        assert_reset("clk held high");
        wait_cleared(20, "clk held high, in reset");
        therm = ones(15);
        wait_cleared(3, "clk held high, in reset");
        rst_n = 1'b1;
        wait_cleared(20, "clk held high, released");
        running = 1'b1;
        wait_rising_edge();
        expect_code(4'd15, "first edge after the clock restarts");

        // all zero registers 0 as well
        therm = ones(0);
        wait_rising_edge();
        expect_code(4'd0, "all zero");
        wait_steps(10);

        $display("reset checks %0d failures %0d", checks, failures);
        $display("reset end");
        $finish(0);
    end

endmodule
