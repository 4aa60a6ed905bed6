// Self-checking testbench of edge_counter around a behavioural ring, with the reset test
`timescale 1ns / 1fs

module counter_bench;

    localparam int PRESCALE = 4;
    // one count of quantisation and one for where the synchronisers take the gate at either end
    localparam real TOLERANCE = 2.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic tap = 1'b0;
    logic [15:0] count;
    logic done;
    logic stopped;

    edge_counter dut (.*);

    real clock_hz;
    real clock_ns;
    int failures = 0;
    int unknowns = 0;

    initial begin
        if (!$value$plusargs("clock_hz=%f", clock_hz)) begin
            $display("bench error: no +clock_hz");
            $finish;
        end
        clock_ns = 1e9 / clock_hz;
    end

    always begin
        wait (clock_ns > 0);
        #(clock_ns / 2) clk = ~clk;
    end

    // ring
    real ring_hz = 0.0;
    real ring_phase_ns = 0.0;
    event retune;

    task automatic run_ring(real hz, real phase_ns);
        ring_hz = hz;
        ring_phase_ns = phase_ns;
        ->retune;
    endtask

    // A stopped ring holds tap where it was, as a dead pixel would.
    always begin : ring
        fork : toggling
            if (ring_hz > 0) begin
                #(ring_phase_ns);
                forever #(0.5e9 / ring_hz) tap = ~tap;
            end else
                @(retune);
            @(retune);
        join_any
        disable toggling;
    end

    // checks
    task automatic note_unknowns(string when);
        int bits;
        bits = 0;
        foreach (count[i]) bits += $isunknown(count[i]);
        bits += $isunknown(done) + $isunknown(stopped);
        if (bits) $display("reset test: %0d unknown output bits %s", bits, when);
        unknowns += bits;
    endtask

    task automatic fail(string name, string reason);
        failures++;
        $display("case %s: FAIL %s", name, reason);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Waits for done, with a bound in clk cycles past the design's own timeout
    task automatic wait_done(inout int cycles);
        while (done !== 1'b1 && cycles < dut.TIMEOUT_CYCLES + 20) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    task automatic judge(string name, string kind, real hz, int cycles);
        real expected;
        expected = (kind == "stopped" || kind == "stalls") ? 0.0 :
            dut.WINDOW_CYCLES * clock_ns * 1e-9 * hz / PRESCALE;
        $display("case %s: count %0d, expected %0.2f, done %b, stopped %b, %0d clk cycles",
                 name, count, expected, done, stopped, cycles);
        if (done !== 1'b1) fail(name, "no done");
        else if (kind == "stopped" || kind == "stalls") begin
            if (stopped !== 1'b1) fail(name, "stopped not raised");
            if (count !== 16'd0) fail(name, "count not zero");
        end else begin
            if (stopped !== 1'b0) fail(name, "stopped raised on a running ring");
            if ($isunknown(count) || count < expected - TOLERANCE || count > expected + TOLERANCE)
                fail(name, "count outside the tolerance");
        end
        if (cycles < dut.WINDOW_CYCLES) fail(name, "done before the window closed");
    endtask

    task automatic measure(string name, string kind, real hz);
        int cycles;
        cycles = 0;
        pulse_start();
        if (done !== 1'b0 || stopped !== 1'b0 || count !== 16'd0)
            fail(name, "outputs not cleared at start");
        if (kind == "stalls") begin
            repeat (dut.WINDOW_CYCLES / 2) @(posedge clk);
            cycles = dut.WINDOW_CYCLES / 2;
            run_ring(0, 0);
        end
        wait_done(cycles);
        judge(name, kind, hz, cycles);
    endtask

    // power-up: clocks run, rst_n asserted and released off the clock edges
    task automatic reset_test(real hz);
        run_ring(hz, 0.37);
        repeat (5) @(posedge clk);
        #(clock_ns * 0.3) rst_n = 1'b0;
        #1 note_unknowns("1 ns after rst_n fell");
        repeat (4) @(posedge clk);
        note_unknowns("before rst_n rose");
        #(clock_ns * 0.4) rst_n = 1'b1;
        #1 note_unknowns("1 ns after rst_n rose");
        repeat (4 * PRESCALE * dut.SLOWEST_RING_CYCLES) begin
            @(posedge clk);
            #1 note_unknowns("after release");
        end
        if (done !== 1'b0 || stopped !== 1'b0 || count !== 16'd0)
            fail("power_up", "outputs not at their reset values");
        $display("case power_up: %0d unknown output bits", unknowns);
    endtask

    // rst_n in the middle of a window, then a whole measurement
    task automatic reset_mid_window(string name, real hz);
        int cycles;
        cycles = 0;
        pulse_start();
        repeat (dut.WINDOW_CYCLES / 2) @(posedge clk);
        #(clock_ns * 0.3) rst_n = 1'b0;
        #1 if (done !== 1'b0 || stopped !== 1'b0 || count !== 16'd0)
            fail(name, "outputs not reset at once");
        repeat (3) @(posedge clk);
        #(clock_ns * 0.2) rst_n = 1'b1;
        repeat (20) @(posedge clk);
        if (done !== 1'b0) fail(name, "done after reset without a start");
        pulse_start();
        wait_done(cycles);
        judge(name, "count", hz, cycles);
    endtask

    // cases, one a line: name kind frequency_hz phase_ns
    initial begin
        string path;
        string name;
        string kind;
        real hz;
        real phase_ns;
        int file;
        int fields;
        int line;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("bench error: no +cases");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("bench error: can't read %s", path);
            $finish;
        end
        line = 0;
        #1;

        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %s %f %f\n", name, kind, hz, phase_ns);
            if (fields <= 0) continue;
            line++;
            if (fields != 4) begin
                $display("bench error: line %0d of %s", line, path);
                $finish;
            end
            if ((kind == "power_up") != (line == 1)) begin
                $display("bench error: the power_up case must come first, and only there");
                $finish;
            end

            if (kind == "power_up") reset_test(hz);
            else if (kind == "reset") begin
                run_ring(hz, phase_ns);
                reset_mid_window(name, hz);
            end else if (kind == "count" || kind == "stopped" || kind == "stalls") begin
                run_ring(hz, phase_ns);
                repeat (3) @(posedge clk);
                measure(name, kind, hz);
            end else if (kind == "slowest") begin
                if (hz * dut.SLOWEST_RING_CYCLES * clock_ns * 1e-9 > 1.001 ||
                    hz * dut.SLOWEST_RING_CYCLES * clock_ns * 1e-9 < 0.999)
                    fail(name, "not at the design's slowest ring");
                run_ring(hz, phase_ns);
                repeat (3) @(posedge clk);
                measure(name, "count", hz);
            end else begin
                $display("bench error: unknown kind %s", kind);
                $finish;
            end
        end

        $fclose(file);
        $display("bench: %0d cases, %0d failures, %0d unknown bits", line, failures, unknowns);
        $finish;
    end

endmodule
