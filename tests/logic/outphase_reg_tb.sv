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

    // a frame is pd, en_b and en_a in the order shifted in; reset gives sleep
    localparam bit [2:0] SLEEP = 3'b100;
    localparam bit [2:0] OFF = 3'b000;
    localparam bit [2:0] A_ONLY = 3'b001;
    localparam bit [2:0] B_ONLY = 3'b010;
    localparam bit [2:0] NORMAL = 3'b011;

    logic tck = 1'b0;
    logic tdi = 1'b0;
    logic tld = 1'b0;
    logic rst_n = 1'b1;
    wire en_a, en_b, pd, tdo;

    outphase_reg dut (
        .tck(tck),
        .tdi(tdi),
        .tld(tld),
        .rst_n(rst_n),
        .en_a(en_a),
        .en_b(en_b),
        .pd(pd),
        .tdo(tdo)
    );

    // reference model: the bits shifted in since reset, newest last, after the sleep frame that
    // reset stands for, and the mode last written
    bit history[$];
    bit mode_pd;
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
            $fatal(1, "model: no bit of age %0d since reset", age);
        return history[history.size() - 1 - age];
    endfunction

    function automatic void model_reset();
        history.delete();
        for (int index = 2; index >= 0; index--)
            history.push_back(SLEEP[index]);
        mode_pd = SLEEP[2];
        mode_b = SLEEP[1];
        mode_a = SLEEP[0];
        known = 1'b1;
    endfunction

    // of the last three bits shifted in, the oldest is pd, the next en_b and the newest en_a
    function automatic void model_edge(bit data, bit load);
        if (load) begin
            mode_a = shifted(0);
            mode_b = shifted(1);
            mode_pd = shifted(2);
        end else begin
            history.push_back(data);
            if (history.size() > 6)
                void'(history.pop_front());
        end
    endfunction

    function automatic bit model_tdo();
        return shifted(2);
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
        expect_output("pd", pd, mode_pd);
        expect_output("tdo", tdo, model_tdo());
    endtask

    task automatic count_unknown();
        if ($isunknown(en_a))
            unknown_outputs++;
        if ($isunknown(en_b))
            unknown_outputs++;
        if ($isunknown(pd))
            unknown_outputs++;
        if ($isunknown(tdo))
            unknown_outputs++;
        if ($isunknown({en_a, en_b, pd, tdo}))
            $display("unknown output cycle %0d at %0t: en_a %b en_b %b pd %b tdo %b", cycle, $time,
                     en_a, en_b, pd, tdo);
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

    // a mode is written as one whole frame, pd first, then en_b, then en_a, and one update
    task automatic write_mode(bit [2:0] frame);
        shift(frame[2]);
        shift(frame[1]);
        shift(frame[0]);
        update();
    endtask

    task automatic expect_mode(bit [2:0] frame);
        expect_output("pd", pd, frame[2]);
        expect_output("en_b", en_b, frame[1]);
        expect_output("en_a", en_a, frame[0]);
    endtask

    // reset test, where the two shifts after release bring the hidden shift stages to tdo
    task automatic after_reset();
        count_unknown();
        expect_mode(SLEEP);
        expect_output("tdo", tdo, SLEEP[2]);
        shift(1'b0);
        count_unknown();
        expect_output("tdo", tdo, SLEEP[1]);
        shift(1'b0);
        count_unknown();
        expect_output("tdo", tdo, SLEEP[0]);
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

    // each of the 64 states of the update and shift registers is reset once with tck low and held
    // across an edge, and once with tck high just after the edge that made it
    task automatic reset_every_state();
        for (int state = 0; state < 128; state++) begin
            bit [2:0] mode = state[5:3];
            bit [2:0] stages = state[2:0];
            clock(1'b0, 1'b0, 1'b1);
            write_mode(mode);
            shift(stages[2]);
            shift(stages[1]);
            if (state[6]) begin
                clock(stages[0], 1'b0, 1'b0, 1'b1);
            end else begin
                shift(stages[0]);
                expect_mode(mode);
                expect_output("tdo", tdo, stages[2]);
                clock(1'b0, 1'b0, 1'b1);
            end
            after_reset();
        end
    endtask

    // directed sequences
    task automatic every_mode();
        for (int frame = 0; frame < 8; frame++) begin
            write_mode(frame[2:0]);
            expect_mode(frame[2:0]);
        end

        // the modes by name: A only is shifted in as 0, 0, 1 and B only as 0, 1, 0
        write_mode(OFF);
        expect_output("pd", pd, 1'b0);
        expect_output("en_b", en_b, 1'b0);
        expect_output("en_a", en_a, 1'b0);
        shift(1'b0);
        shift(1'b0);
        shift(1'b1);
        update();
        expect_output("pd", pd, 1'b0);
        expect_output("en_b", en_b, 1'b0);
        expect_output("en_a", en_a, 1'b1);
        shift(1'b0);
        shift(1'b1);
        shift(1'b0);
        update();
        expect_output("pd", pd, 1'b0);
        expect_output("en_b", en_b, 1'b1);
        expect_output("en_a", en_a, 1'b0);
        write_mode(NORMAL);
        expect_output("pd", pd, 1'b0);
        expect_output("en_b", en_b, 1'b1);
        expect_output("en_a", en_a, 1'b1);
        write_mode(SLEEP);
        expect_output("pd", pd, 1'b1);

        // only the last three bits before an update count
        shift(1'b1);
        shift(1'b1);
        write_mode(A_ONLY);
        expect_mode(A_ONLY);
    endtask

    // an update straight after reset, held or with tck high, writes the reset frame: sleep
    task automatic update_after_reset();
        write_mode(NORMAL);
        clock(1'b0, 1'b0, 1'b1);
        update();
        expect_mode(SLEEP);
        write_mode(B_ONLY);
        clock(1'b1, 1'b0, 1'b0, 1'b1);
        update();
        expect_mode(SLEEP);
    endtask

    task automatic back_to_back();
        for (int first = 0; first < 8; first++)
            for (int second = 0; second < 8; second++) begin
                write_mode(first[2:0]);
                expect_mode(first[2:0]);
                write_mode(second[2:0]);
                expect_mode(second[2:0]);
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

    // updates held over several edges neither shift nor change the mode, and tdo then gives the
    // frame oldest bit first
    task automatic updates_hold_the_shift();
        for (int stages = 0; stages < 8; stages++) begin
            shift(stages[2]);
            shift(stages[1]);
            shift(stages[0]);
            clock(1'b0, 1'b1);
            clock(1'b1, 1'b1);
            clock(1'b0, 1'b1);
            expect_mode(stages[2:0]);
            expect_output("tdo", tdo, stages[2]);
            shift(1'b1);
            expect_output("tdo", tdo, stages[1]);
            shift(1'b0);
            expect_output("tdo", tdo, stages[0]);
        end
    endtask

    // resets in the middle of a frame and at an update, each of which leaves sleep
    task automatic interrupted_writes();
        for (int mode = 0; mode < 8; mode++) begin
            // reset with tck high just after the edge of the first bit
            write_mode(NORMAL);
            clock(mode[2], 1'b0, 1'b0, 1'b1);
            expect_mode(SLEEP);
            write_mode(mode[2:0]);
            expect_mode(mode[2:0]);

            // reset with tck high just after the edge of the second bit
            write_mode(NORMAL);
            shift(mode[2]);
            clock(mode[1], 1'b0, 1'b0, 1'b1);
            expect_mode(SLEEP);
            write_mode(mode[2:0]);
            expect_mode(mode[2:0]);

            // reset held across the edge of the third bit
            write_mode(NORMAL);
            shift(mode[2]);
            shift(mode[1]);
            clock(mode[0], 1'b0, 1'b1);
            expect_mode(SLEEP);
            write_mode(mode[2:0]);
            expect_mode(mode[2:0]);

            // reset held through the update edge, then asserted just after one
            shift(1'b0);
            shift(1'b1);
            shift(1'b1);
            clock(1'b0, 1'b1, 1'b1);
            expect_mode(SLEEP);
            write_mode(mode[2:0]);
            shift(1'b0);
            shift(1'b1);
            shift(1'b1);
            clock(1'b0, 1'b1, 1'b0, 1'b1);
            expect_mode(SLEEP);
            expect_output("tdo", tdo, SLEEP[2]);
            shift(1'b1);
            expect_output("tdo", tdo, SLEEP[1]);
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
        update_after_reset();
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
