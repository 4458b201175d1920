`timescale 1ns / 1ps
// encoder_exhaustive_tb: every thermometer pattern through pyrac_encoder, each
// registered by a clock edge and compared with the model's table
// (python -m pyrac.encoder --table FILE, one hex code a line in mask order),
// which the bench passes as +table=FILE.

module encoder_exhaustive_tb;

    localparam int PATTERNS = 1 << 15;
    localparam int SHOWN    = 20;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:1] therm = '0;
    logic [3:0]  code;

    logic [3:0]  expected [0:PATTERNS-1];

    int    patterns = 0;
    int    failures = 0;
    string table_file;

    pyrac_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    task automatic fail(string what, int pattern, logic [3:0] want);
        failures++;
        if (failures <= SHOWN)
            $display("exhaustive fail %s pattern %h code %h want %h", what, pattern, code, want);
    endtask

    // Exactly one hex digit a line and PATTERNS lines, or no comparison at all.
    task automatic read_table;
        int    file, lines, bad;
        string line;
        if (!$value$plusargs("table=%s", table_file)) begin
            $display("exhaustive error no +table=FILE");
            $finish(0);
        end
        file = $fopen(table_file, "r");
        if (file == 0) begin
            $display("exhaustive error table %s cannot be read", table_file);
            $finish(0);
        end
        lines = 0;
        bad   = 0;
        while ($fgets(line, file) != 0) begin
            if (line.len() == 2 && line[1] == "\n" && line[0] >= "0" && line[0] <= "9")
                expected[lines % PATTERNS] = 4'(line[0] - "0");
            else if (line.len() == 2 && line[1] == "\n" && line[0] >= "a" && line[0] <= "f")
                expected[lines % PATTERNS] = 4'(line[0] - "a" + 10);
            else
                bad++;
            lines++;
        end
        $fclose(file);
        if (lines != PATTERNS || bad != 0) begin
            $display("exhaustive error table %s: %0d lines, %0d not one hex digit, %0d wanted",
                     table_file, lines, bad, PATTERNS);
            $finish(0);
        end
    endtask

    // One pattern every 10 ns: therm changes with clk low, clk rises 5 ns later.
    initial begin
        logic [3:0] held;

        read_table();

        #1  rst_n = 1'b0;
        #9  rst_n = 1'b1;
        #5;
        held = 4'd0;

        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            therm = 15'(pattern);
            #4;
            if (code !== held)
                fail("held", pattern, held);
            #1 clk = 1'b1;
            #1;
            patterns++;
            if (code !== expected[pattern])
                fail("registered", pattern, expected[pattern]);
            held = code;
            #3 clk = 1'b0;
            #1;
        end

        $display("exhaustive patterns %0d failures %0d", patterns, failures);
        $display("exhaustive end");
        $finish(0);
    end

endmodule
