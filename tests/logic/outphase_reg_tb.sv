`timescale 1ns / 1ps

module outphase_reg_tb;

    // one tck period of 20 ns (50 MHz), with every event on a fixed offset in it
    localparam time DRIVE = 2;
    localparam time RISE = 10;
    localparam time PULSE = 15;
    localparam time COMPARE = 18;
    localparam time PERIOD = 20;

    localparam int RANDOM_CYCLES = 20000;
    localparam int unsigned SEED = 32'h2f6c_9e35;
    localparam int REPORTED = 10;

    logic tck = 1'b0;
    logic tdi = 1'b0;
    logic tld = 1'b0;
    logic rst_n = 1'b1;
    wire en_a, en_b, tdo;

    outphase_reg dut (
        .tck(tck),
        .tdi(tdi),
        .tld(tld),
        .rst_n(rst_n),
        .en_a(en_a),
        .en_b(en_b),
        .tdo(tdo)
    );

    // reference model: the bits shifted in since reset, newest last, and the mode last written
    bit history[$];
    bit mode_a;
    bit mode_b;
    bit known = 1'b0;

    int cycle = 0;
    int checks = 0;
    int failures = 0;
    int reset_cases = 0;
    int unknown_outputs = 0;
    int unsigned random_state = SEED;

    function automatic bit shifted(int age);
        if (history.size() <= age)
            return 1'b0;
        return history[history.size() - 1 - age];
    endfunction

    function automatic void model_reset();
        history.delete();
        mode_a = 1'b0;
        mode_b = 1'b0;
        known = 1'b1;
    endfunction

    // the older of the last two bits shifted in selects branch B
    function automatic void model_edge(bit data, bit load);
        if (load) begin
            mode_a = shifted(0);
            mode_b = shifted(1);
        end else begin
            history.push_back(data);
            if (history.size() > 4)
                void'(history.pop_front());
        end
    endfunction

    function automatic bit model_tdo();
        return shifted(1);
    endfunction

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    // comparison
    task automatic expect_output(string name, logic actual, bit wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch cycle %0d at %0t: %s is %b, model %b", cycle, $time, name, actual, wanted);
        end
    endtask

    task automatic compare();
        if (!known)
            return;
        expect_output("en_a", en_a, mode_a);
        expect_output("en_b", en_b, mode_b);
        expect_output("tdo", tdo, model_tdo());
    endtask

    task automatic count_unknown();
        if ($isunknown(en_a))
            unknown_outputs++;
        if ($isunknown(en_b))
            unknown_outputs++;
        if ($isunknown(tdo))
            unknown_outputs++;
        if ($isunknown({en_a, en_b, tdo}))
            $display("unknown output cycle %0d at %0t: en_a %b en_b %b tdo %b", cycle, $time, en_a, en_b, tdo);
    endtask

    // one tck period: inputs at DRIVE, rising edge at RISE, an optional reset asserted while tck is
    // high at PULSE, outputs compared at COMPARE and the falling edge at PERIOD
    task automatic clock(logic data, logic load, bit reset = 1'b0, bit pulse = 1'b0);
        cycle++;
        #(DRIVE);
        tdi = data;
        tld = load;
        rst_n = !reset;
        if (reset)
            model_reset();

        #(RISE - DRIVE);
        tck = 1'b1;
        if (!reset && known)
            model_edge(data, load);

        #(PULSE - RISE);
        if (pulse) begin
            rst_n = 1'b0;
            model_reset();
        end

        #(COMPARE - PULSE);
        compare();

        #(PERIOD - COMPARE);
        tck = 1'b0;
    endtask

    task automatic shift(bit data);
        clock(data, 1'b0);
    endtask

    task automatic update();
        clock(next_random() & 1, 1'b1);
    endtask

    // a mode is written by shifting en_b, then en_a, then one update
    task automatic write_mode(bit b, bit a);
        shift(b);
        shift(a);
        update();
    endtask

    task automatic expect_mode(bit b, bit a);
        expect_output("en_a", en_a, a);
        expect_output("en_b", en_b, b);
    endtask

    // reset test, where the first shift after release brings the hidden shift stage to tdo
    task automatic after_reset();
        count_unknown();
        shift(1'b0);
        count_unknown();
        reset_cases++;
    endtask

    // updates alone leave every flop unknown, and the first reset comes between two edges so that
    // no edge can clear a flop that the reset misses
    task automatic powerup();
        repeat (2)
            clock(1'bx, 1'b1);
        clock(1'bx, 1'b1, 1'b0, 1'b1);
        after_reset();
    endtask

    // each state is reset once with tck low and held across an edge, and once with tck high just
    // after the edge that made it
    task automatic reset_every_state();
        for (int state = 0; state < 32; state++) begin
            bit [1:0] mode = state[3:2];
            bit [1:0] stages = state[1:0];
            clock(1'b0, 1'b0, 1'b1);
            write_mode(mode[1], mode[0]);
            shift(stages[1]);
            if (state[4]) begin
                clock(stages[0], 1'b0, 1'b0, 1'b1);
            end else begin
                shift(stages[0]);
                expect_mode(mode[1], mode[0]);
                expect_output("tdo", tdo, stages[1]);
                clock(1'b0, 1'b0, 1'b1);
            end
            after_reset();
        end
    endtask

    // directed sequences
    task automatic every_mode();
        for (int mode = 0; mode < 4; mode++) begin
            write_mode(mode[1], mode[0]);
            expect_mode(mode[1], mode[0]);
        end

        // branch A only is shifted in as 0 then 1
        shift(1'b0);
        shift(1'b1);
        update();
        expect_mode(1'b0, 1'b1);
    endtask

    task automatic back_to_back();
        for (int first = 0; first < 4; first++)
            for (int second = 0; second < 4; second++) begin
                write_mode(first[1], first[0]);
                expect_mode(first[1], first[0]);
                write_mode(second[1], second[0]);
                expect_mode(second[1], second[0]);
            end
    endtask

    task automatic streams();
        bit [31:0] patterns[4] = '{32'h0000_0001, 32'h8000_0000, 32'haaaa_5555, 32'hc3a5_0ff1};
        foreach (patterns[index])
            for (int bit_index = 31; bit_index >= 0; bit_index--)
                shift(patterns[index][bit_index]);
        repeat (64)
            shift(next_random() & 1);
    endtask

    task automatic updates_hold_the_shift();
        for (int stages = 0; stages < 4; stages++) begin
            shift(stages[1]);
            shift(stages[0]);
            clock(1'b0, 1'b1);
            clock(1'b1, 1'b1);
            clock(1'b0, 1'b1);
            expect_mode(stages[1], stages[0]);
            expect_output("tdo", tdo, stages[1]);
            shift(1'b1);
            expect_output("tdo", tdo, stages[0]);
        end
    endtask

    task automatic interrupted_writes();
        for (int mode = 0; mode < 4; mode++) begin
            write_mode(1'b1, 1'b1);

            // reset after the first bit, with tck high and then low
            shift(mode[1]);
            clock(mode[0], 1'b0, 1'b0, 1'b1);
            expect_mode(1'b0, 1'b0);
            write_mode(1'b1, 1'b1);
            shift(mode[1]);
            clock(mode[0], 1'b0, 1'b1);
            write_mode(mode[1], mode[0]);
            expect_mode(mode[1], mode[0]);

            // reset held through the update edge, then asserted just after one
            shift(1'b1);
            shift(1'b1);
            clock(1'b0, 1'b1, 1'b1);
            expect_mode(1'b0, 1'b0);
            write_mode(mode[1], mode[0]);
            shift(1'b1);
            shift(1'b1);
            clock(1'b0, 1'b1, 1'b0, 1'b1);
            expect_mode(1'b0, 1'b0);
            shift(1'b0);
            expect_output("tdo", tdo, 1'b0);
        end
    endtask

    // random interleaving of shifts, updates, held resets and resets with tck high
    task automatic random_cycles();
        repeat (RANDOM_CYCLES) begin
            int unsigned draw = next_random();
            clock(draw[0], draw[3:2] == 2'b00, draw[8:4] == 5'b00000, draw[14:9] == 6'b000000);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        powerup();
        reset_every_state();
        every_mode();
        back_to_back();
        streams();
        updates_hold_the_shift();
        interrupted_writes();
        random_cycles();

        $display("summary cycles %0d", cycle);
        $display("summary checks %0d", checks);
        $display("summary failures %0d", failures);
        $display("summary reset_cases %0d", reset_cases);
        $display("summary unknown_outputs %0d", unknown_outputs);
        $display("summary end");
        $finish;
    end

endmodule
