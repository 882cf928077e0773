// Self-checking testbench of the gated counter, around the real-number model.
`timescale 1ns / 1ps

module vfc_counter_tb;

    // MODEL AT TT
    // From the model bench at tt (signoff sim signoff/vfc.toml model --corner tt)
    localparam real GM   = 21.058e-6;
    localparam real VOS  = 0.0;
    localparam real IS2  = 9.9581e-6;
    localparam real I0   = 10.202e-6;
    localparam real GAIN = 0.98461;
    localparam real C    = 2.8757e-12;
    localparam real VTH  = 0.90208;
    localparam real TD   = 2.3832e-9;
    localparam real RD   = 1239.8;

    localparam real I0_STARVED = 9.0e-6;    // below GAIN * IS2, no charge current at -0.6 V
    localparam real VCM = 0.9;

    // CLOCK AND WINDOW
    localparam realtime PERIOD = 62.5;      // ns, 16 MHz
    localparam int WINDOW = 16000;
    localparam int COUNT_MAX = 4095;
    localparam int SETTLE = 4;              // cycles after done before the checks
    localparam int LEAD = 8;                // cycles from setting up a case to its start edge
    localparam int WATCHDOG_CYCLES = 500000;

    typedef enum logic [1:0] {SOURCE_MODEL, SOURCE_STARVED, SOURCE_BENCH} source_t;

    logic clk = 1'b0;
    logic rst_n, start, fout, en, bench_fout;
    real vinp, vinn;
    source_t source;
    wire model_fout, starved_fout;
    wire [11:0] code;
    wire done, overflow;

    always #(PERIOD / 2) clk = ~clk;

    // DEVICES
    vfc_model #(
        .GM(GM), .VOS(VOS), .IS2(IS2), .I0(I0), .GAIN(GAIN), .C(C), .VTH(VTH), .TD(TD),
        .RD(RD)
    ) model (
        .VDD(1'b1), .VSS(1'b0), .VINP(vinp), .VINN(vinn), .IREF(1'b1), .VREF(1'b1),
        .EN(en), .FOUT(model_fout)
    );

    vfc_model #(
        .GM(GM), .VOS(VOS), .IS2(IS2), .I0(I0_STARVED), .GAIN(GAIN), .C(C), .VTH(VTH), .TD(TD),
        .RD(RD)
    ) starved_model (
        .VDD(1'b1), .VSS(1'b0), .VINP(vinp), .VINN(vinn), .IREF(1'b1), .VREF(1'b1),
        .EN(en), .FOUT(starved_fout)
    );

    always_comb
        case (source)
            SOURCE_MODEL:   fout = model_fout;
            SOURCE_STARVED: fout = starved_fout;
            default:        fout = bench_fout;
        endcase

    vfc_counter dut (
        .clk(clk), .rst_n(rst_n), .start(start), .fout(fout),
        .code(code), .done(done), .overflow(overflow)
    );

    // CLOCK EDGE ARITHMETIC
    // Rising clock edge n is at edge_time(n). The bench acts a quarter period after an
    // edge (or a quarter before the next one), never on an edge, to keep out of races.
    function automatic realtime edge_time(input int n);
        return PERIOD / 2 + n * PERIOD;
    endfunction

    function automatic int edge_index();
        return int'($floor(($realtime - PERIOD / 2) / PERIOD));
    endfunction

    function automatic realtime step_time(input int k, input int step);
        return edge_time(k) + step * PERIOD / 2 + PERIOD / 4;
    endfunction

    // The guard keeps the delay above zero, which Verilator cannot see
    /* verilator lint_off ZERODLY */
    task automatic wait_until(input realtime t);
        if (t > $realtime) #(t - $realtime);
    endtask
    /* verilator lint_on ZERODLY */

    task automatic wait_edge(input int n);
        wait_until(edge_time(n) + PERIOD / 4);
    endtask

    // EDGE TOTALS
    int model_edges = 0, starved_edges = 0, bench_edges = 0;

    always @(posedge model_fout) model_edges++;
    always @(posedge starved_fout) starved_edges++;
    always @(posedge bench_fout) bench_edges++;

    function automatic int source_edges();
        case (source)
            SOURCE_MODEL:   return model_edges;
            SOURCE_STARVED: return starved_edges;
            default:        return bench_edges;
        endcase
    endfunction

    // OUTPUT MONITOR
    bit monitoring = 1'b0;
    int done_pulses = 0, unknown_samples = 0;
    int done_cycle;
    int done_code, done_overflow;

    always @(negedge clk)
        if (monitoring) begin
            // $isunknown of a concatenation gives 1 in Icarus 13 even when every bit is
            // known. The XOR reduction is X when any bit is X or Z.
            if ((^{code, done, overflow}) === 1'bx)
                unknown_samples++;
            else if (done) begin
                done_pulses++;
                done_cycle = edge_index();
                done_code = int'(code);
                done_overflow = int'(overflow);
            end
        end

    // CHECKS
    string case_name;
    int failures = 0;

    task automatic check_value(input string what, input int seen, input int expected,
                               input int tolerance);
        if (seen < expected - tolerance || seen > expected + tolerance) begin
            failures++;
            if (tolerance == 0)
                $display("FAIL %s: %s expected %0d, seen %0d", case_name, what, expected, seen);
            else
                $display("FAIL %s: %s expected %0d +-%0d, seen %0d", case_name, what, expected,
                         tolerance, seen);
        end
    endtask

    task automatic check_range(input string what, input int seen, input int low,
                               input int high);
        if (seen < low || seen > high) begin
            failures++;
            $display("FAIL %s: %s expected %0d to %0d, seen %0d", case_name, what, low, high, seen);
        end
    endtask

    // Exactly one done, in the cycle after edge k + WINDOW, and no unknown output since the
    // last call. The tallies restart here, so a stray done between windows shows in the next.
    task automatic check_window(input int k, input int expected_code, input int tolerance,
                                input bit expected_overflow);
        check_value("unknown output samples", unknown_samples, 0, 0);
        check_value("done pulses", done_pulses, 1, 0);
        if (done_pulses == 1) begin
            check_value("done cycle", done_cycle, k + WINDOW, 0);
            check_value("code", done_code, expected_code, tolerance);
            check_value("overflow", done_overflow, int'(expected_overflow), 0);
        end
        done_pulses = 0;
        unknown_samples = 0;
    endtask

    // WINDOW
    // start rises a quarter period after edge k - 1, is sampled at edge k and falls at
    // edge k + hold. The edges of the selected source are counted from a quarter period
    // after edge k to a quarter period after edge k + WINDOW.
    int first_edges, window_edges;

    task automatic begin_window(input int k, input int hold);
        wait_edge(k - 1);
        start = 1'b1;
        wait_edge(k);
        first_edges = source_edges();
        wait_edge(k + hold);
        start = 1'b0;
    endtask

    task automatic end_window(input int k);
        wait_edge(k + WINDOW);
        window_edges = source_edges() - first_edges;
        wait_edge(k + WINDOW + SETTLE);
    endtask

    task automatic run_window(input int k);
        begin_window(k, 0);
        end_window(k);
    endtask

    // BENCH PULSES
    // Rises at step s of pulse_rises come at step_time(k, s), in half periods from a
    // quarter period after edge k, and the pulse is high for pulse_high steps.
    int pulse_rises[$];
    int pulse_high;

    task automatic drive_pulses(input int k);
        foreach (pulse_rises[i]) begin
            wait_until(step_time(k, pulse_rises[i]));
            bench_fout = 1'b1;
            wait_until(step_time(k, pulse_rises[i] + pulse_high));
            bench_fout = 1'b0;
        end
    endtask

    task automatic pulse_train(input int first, input int spacing, input int count);
        for (int i = 0; i < count; i++) pulse_rises.push_back(first + i * spacing);
    endtask

    // A rise at step s lies between edges k + s/2 and k + s/2 + 1 (s/2 rounded down), so it
    // is sampled at n = k + s/2 + 1 and counted when k + 1 <= n + 2 <= k + WINDOW.
    function automatic int counted_rises();
        int total = 0;
        foreach (pulse_rises[i]) begin
            int sampled = int'($floor(pulse_rises[i] / 2.0)) + 1;
            if (sampled + 2 >= 1 && sampled + 2 <= WINDOW) total++;
        end
        return total;
    endfunction

    task automatic run_pulses(input string name);
        int k;
        int expected;
        case_name = name;
        source = SOURCE_BENCH;
        k = edge_index() + LEAD;
        expected = counted_rises();
        fork
            drive_pulses(k);
            run_window(k);
        join
        check_window(k, expected > COUNT_MAX ? COUNT_MAX : expected, 0, expected > COUNT_MAX);
        pulse_rises.delete();
    endtask

    // MODEL CASES
    task automatic set_input(input real differential);
        vinp = VCM + differential / 2;
        vinn = VCM - differential / 2;
    endtask

    task automatic run_model(input string name, input source_t from, input real differential);
        int k;
        case_name = name;
        source = from;
        set_input(differential);
        k = edge_index() + 4 * LEAD;
        run_window(k);
        check_window(k, window_edges, 1, 1'b0);
    endtask

    // SEQUENCE
    int k;
    int before_stop, expected;

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        en = 1'b1;
        bench_fout = 1'b0;
        source = SOURCE_MODEL;
        set_input(0.0);
        wait_edge(3);
        rst_n = 1'b1;
        monitoring = 1'b1;

        // model at tt, +-200 mV
        run_model("model_m200mv", SOURCE_MODEL, -0.2);
        check_range("model edges", window_edges, 1, COUNT_MAX - 1);
        run_model("model_0mv", SOURCE_MODEL, 0.0);
        check_range("model edges", window_edges, 1, COUNT_MAX - 1);
        run_model("model_p200mv", SOURCE_MODEL, 0.2);
        check_range("model edges", window_edges, 1, COUNT_MAX - 1);

        // model beyond the clamp
        run_model("model_p600mv", SOURCE_MODEL, 0.6);
        check_range("code", done_code, 1, COUNT_MAX - 1);
        run_model("model_m600mv", SOURCE_MODEL, -0.6);
        check_range("code", done_code, 1, COUNT_MAX - 1);
        run_model("starved_m600mv", SOURCE_STARVED, -0.6);
        check_value("model edges", window_edges, 0, 0);
        check_value("code", done_code, 0, 0);

        // EN low from before the start
        en = 1'b0;
        run_model("en_low", SOURCE_MODEL, 0.0);
        check_value("model edges", window_edges, 0, 0);
        check_value("code", done_code, 0, 0);
        en = 1'b1;

        // EN falling mid-window
        case_name = "en_falling";
        source = SOURCE_MODEL;
        k = edge_index() + 4 * LEAD;
        begin_window(k, 0);
        wait_edge(k + WINDOW / 2);
        en = 1'b0;
        before_stop = model_edges - first_edges;
        end_window(k);
        check_window(k, before_stop, 1, 1'b0);
        check_value("model edges after EN fell", window_edges - before_stop, 0, 0);
        en = 1'b1;

        // exact edges at both ends of the window
        pulse_high = 4;
        pulse_rises.push_back(-4);
        pulse_train(4, 8, 3998);
        pulse_rises.push_back(2 * WINDOW - 5);
        run_pulses("ends_inside");

        pulse_rises.push_back(-5);
        pulse_train(4, 8, 3998);
        pulse_rises.push_back(2 * WINDOW - 4);
        run_pulses("ends_outside");

        // exact counts about saturation, 218.75 ns period
        pulse_high = 4;
        pulse_train(0, 7, COUNT_MAX - 1);
        run_pulses("below_saturation");
        pulse_train(0, 7, COUNT_MAX);
        run_pulses("at_saturation");
        pulse_train(0, 7, COUNT_MAX + 1);
        run_pulses("over_saturation");
        pulse_train(0, 7, 2 * WINDOW / 7 + 1);
        run_pulses("saturated_window");

        // start held and pulsed mid-window
        case_name = "start_ignored";
        source = SOURCE_BENCH;
        k = edge_index() + LEAD;
        pulse_high = 4;
        pulse_train(0, 8, WINDOW / 4);
        fork
            drive_pulses(k);
            begin
                begin_window(k, WINDOW / 2);
                wait_edge(k + 12000 - 1);
                start = 1'b1;
                wait_edge(k + 12000);
                start = 1'b0;
                wait_edge(k + WINDOW - 1);
                start = 1'b1;
                wait_edge(k + WINDOW);
                start = 1'b0;
                end_window(k);
            end
        join
        expected = counted_rises();
        pulse_rises.delete();
        wait_edge(k + 2 * WINDOW + SETTLE);
        check_window(k, expected, 0, 1'b0);

        // fast FOUT at 5 MHz
        // Its edges keep 5.5 ns or more from every rising clock edge.
        case_name = "fast_fout";
        source = SOURCE_BENCH;
        k = edge_index() + LEAD;
        fork
            begin
                for (realtime t = edge_time(k - 4) + 7.0; t < edge_time(k + WINDOW + 4);
                     t += 200.0) begin
                    wait_until(t);
                    bench_fout = 1'b1;
                    wait_until(t + 100.0);
                    bench_fout = 1'b0;
                end
            end
            run_window(k);
        join
        check_range("bench edges", window_edges, COUNT_MAX + 1, WINDOW);
        check_window(k, COUNT_MAX, 0, 1'b1);

        // reset in mid-window
        // Code and overflow are still set from the saturated window before.
        case_name = "reset_mid_window";
        source = SOURCE_MODEL;
        set_input(0.0);
        k = edge_index() + 4 * LEAD;
        begin_window(k, 0);
        wait_edge(k + 5000);
        check_value("code before reset", int'(code), COUNT_MAX, 0);
        check_value("overflow before reset", int'(overflow), 1, 0);
        rst_n = 1'b0;
        #1;
        check_value("code in reset", int'(code), 0, 0);
        check_value("overflow in reset", int'(overflow), 0, 0);
        check_value("done in reset", int'(done), 0, 0);
        wait_edge(k + 5003);
        rst_n = 1'b1;

        // new start inside the aborted window's span, where its stray done would show
        case_name = "after_reset";
        k = k + 6000;
        run_window(k);
        check_window(k, window_edges, 1, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        wait_until(edge_time(WATCHDOG_CYCLES));
        $fatal(1, "watchdog: the bench did not end within %0d cycles", WATCHDOG_CYCLES);
    end

endmodule
