`timescale 1ns / 1ps

// Self-checking testbench of stoic_bias_regs
module tb_stoic_bias_regs;

    localparam real HALF_PERIOD = 25.0;
    localparam logic [15:0] RESET_CODE = 16'h4444;

    logic        sck;
    logic        sdi;
    logic        csb;
    logic        rstn;
    wire         sdo;
    wire  [15:0] pcode;

    stoic_bias_regs dut (
        .SCK(sck),
        .SDI(sdi),
        .CSB(csb),
        .RSTN(rstn),
        .SDO(sdo),
        .PCODE(pcode)
    );

    // case bookkeeping
    int    failures = 0;
    string case_name;
    bit    case_failed;

    task automatic begin_case(input string name);
        case_name = name;
        case_failed = 1'b0;
    endtask

    task automatic check(input bit condition, input string detail);
        if (!condition) begin
            $display("FAIL %s: %s", case_name, detail);
            case_failed = 1'b1;
        end
    endtask

    task automatic end_case();
        if (case_failed)
            failures++;
    endtask

    task automatic check_known(input string when);
        check(!$isunknown(pcode), $sformatf("PCODE = %b %s", pcode, when));
        check(!$isunknown(sdo), $sformatf("SDO = %b %s", sdo, when));
    endtask

    // Controller side of one frame, mode 0. SDI is set up in the low phase, SDO is sampled at each
    // rising edge and again just before the falling edge (it must not move while SCK is high), and
    // PCODE must hold still until CSB rises. With end_high the last rising edge is followed by the
    // rising CSB while SCK is still high.
    task automatic frame(input logic [15:0] word, input int edges, input bit end_high,
                         output logic [15:0] read_back);
        logic [15:0] held;
        int          sdo_moved;
        int          pcode_moved;

        held = pcode;
        read_back = 'x;
        sdo_moved = 0;
        pcode_moved = 0;
        csb = 1'b0;
        #(HALF_PERIOD);
        for (int i = 0; i < edges; i++) begin
            sdi = (i < 16) ? word[15 - i] : 1'b1;
            #(HALF_PERIOD);
            sck = 1'b1;
            if (i < 16)
                read_back[15 - i] = sdo;
            #(HALF_PERIOD - 1.0);
            if (i < 16 && sdo !== read_back[15 - i] && sdo_moved == 0)
                sdo_moved = i + 1;
            if (pcode !== held && pcode_moved == 0)
                pcode_moved = i + 1;
            #1.0;
            if (!(end_high && i == edges - 1))
                sck = 1'b0;
        end
        #(HALF_PERIOD);
        check(sdo_moved == 0, $sformatf("SDO moved while SCK was high, first at edge %0d of %0d", sdo_moved, edges));
        check(pcode_moved == 0, $sformatf("PCODE moved inside the frame, first at edge %0d of %0d", pcode_moved, edges));
        check(pcode === held, "PCODE moved before CSB rose");
        csb = 1'b1;
        #(HALF_PERIOD);
        sck = 1'b0;
        sdi = 1'b0;
        #(HALF_PERIOD);
    endtask

    task automatic expect_code(input logic [15:0] expected, input string when);
        check(pcode === expected, $sformatf("PCODE = %h, expected %h %s", pcode, expected, when));
    endtask

    // outputs watched from the first reset on
    bit reset_seen = 1'b0;
    int unknown_events = 0;

    always @(pcode or sdo)
        if (reset_seen && ($isunknown(pcode) || $isunknown(sdo)))
            unknown_events++;

    logic [15:0] read_back;
    logic [15:0] held_code;

    initial begin
        sck = 1'b0;
        sdi = 1'b0;
        csb = 1'b1;
        rstn = 1'b0;

        begin_case("reset");
        #(4 * HALF_PERIOD);
        expect_code(RESET_CODE, "during reset");
        check_known("during reset");
        reset_seen = 1'b1;
        rstn = 1'b1;
        #(4 * HALF_PERIOD);
        expect_code(RESET_CODE, "after reset");
        check_known("after reset");
        end_case();

        begin_case("good frame");
        frame(16'h000f, 16, 1'b0, read_back);
        expect_code(16'h000f, "after a 16-edge frame");
        check_known("after a 16-edge frame");
        end_case();

        begin_case("read-back");
        frame(16'ha5c3, 16, 1'b0, read_back);
        check(read_back === 16'h000f, $sformatf("SDO gave %h, expected the held 000f", read_back));
        expect_code(16'ha5c3, "after the read-back frame");
        frame(16'h3c5a, 16, 1'b0, read_back);
        check(read_back === 16'ha5c3, $sformatf("SDO gave %h, expected the held a5c3", read_back));
        expect_code(16'h3c5a, "after the second read-back frame");
        end_case();

        begin_case("short frame");
        held_code = pcode;
        frame(16'h1234, 15, 1'b0, read_back);
        expect_code(held_code, "after a 15-edge frame");
        frame(16'h1234, 1, 1'b0, read_back);
        expect_code(held_code, "after a 1-edge frame");
        frame(16'h1234, 0, 1'b0, read_back);
        expect_code(held_code, "after an empty frame");
        end_case();

        begin_case("long frame");
        held_code = pcode;
        frame(16'h5678, 17, 1'b0, read_back);
        expect_code(held_code, "after a 17-edge frame");
        frame(16'h5678, 32, 1'b0, read_back);
        expect_code(held_code, "after a 32-edge frame");
        frame(16'h5678, 48, 1'b0, read_back);
        expect_code(held_code, "after a 48-edge frame");
        end_case();

        // CSB high for a single half period between frames
        begin_case("back-to-back frames");
        csb = 1'b0;
        for (int i = 0; i < 16; i++) begin
            sdi = 1'b1;
            #(HALF_PERIOD) sck = 1'b1;
            #(HALF_PERIOD) sck = 1'b0;
        end
        #(HALF_PERIOD) csb = 1'b1;
        #(HALF_PERIOD);
        expect_code(16'hffff, "after the first of two back-to-back frames");
        csb = 1'b0;
        for (int i = 0; i < 16; i++) begin
            sdi = i[0];
            #(HALF_PERIOD) sck = 1'b1;
            read_back[15 - i] = sdo;
            #(HALF_PERIOD) sck = 1'b0;
        end
        #(HALF_PERIOD) csb = 1'b1;
        #(HALF_PERIOD);
        expect_code(16'h5555, "after the second of two back-to-back frames");
        check(read_back === 16'hffff, $sformatf("SDO gave %h in the second frame, expected ffff", read_back));
        frame(16'h0123, 15, 1'b0, read_back);
        frame(16'h4567, 16, 1'b0, read_back);
        expect_code(16'h4567, "after a good frame right behind a short one");
        end_case();

        begin_case("CSB released mid-bit");
        held_code = pcode;
        frame(16'h9abc, 9, 1'b1, read_back);
        expect_code(held_code, "after 9 edges with SCK high at the rising CSB");
        frame(16'h9abc, 16, 1'b1, read_back);
        expect_code(16'h9abc, "after 16 edges with SCK high at the rising CSB");
        frame(16'hdef0, 17, 1'b1, read_back);
        expect_code(16'h9abc, "after 17 edges with SCK high at the rising CSB");
        end_case();

        // another device's frame on a shared SCK and SDI
        begin_case("SCK while CSB is high");
        held_code = pcode;
        for (int i = 0; i < 16; i++) begin
            sdi = ~i[0];
            #(HALF_PERIOD) sck = 1'b1;
            #(HALF_PERIOD) sck = 1'b0;
        end
        #(HALF_PERIOD);
        expect_code(held_code, "after 16 SCK edges with CSB high");
        frame(16'h1111, 0, 1'b0, read_back);
        expect_code(held_code, "after an empty frame behind them");
        frame(16'h2222, 16, 1'b0, read_back);
        expect_code(16'h2222, "after a good frame behind them");
        check(read_back === held_code, $sformatf("SDO gave %h, expected the held %h", read_back, held_code));
        end_case();

        begin_case("asynchronous reset");
        csb = 1'b0;
        #(HALF_PERIOD) rstn = 1'b0;
        #1.0;
        expect_code(RESET_CODE, "1 ns after RSTN fell inside a frame");
        check_known("inside reset");
        #(HALF_PERIOD) rstn = 1'b1;
        #(HALF_PERIOD) csb = 1'b1;
        #(HALF_PERIOD);
        expect_code(RESET_CODE, "after an empty frame across the reset");
        frame(16'h0000, 16, 1'b0, read_back);
        check(read_back === RESET_CODE, $sformatf("SDO gave %h after reset, expected 4444", read_back));
        expect_code(16'h0000, "after a frame following reset");

        // A reset inside a frame restarts it, so only the 16 edges after the reset count.
        csb = 1'b0;
        for (int i = 0; i < 5; i++) begin
            sdi = 1'b1;
            #(HALF_PERIOD) sck = 1'b1;
            #(HALF_PERIOD) sck = 1'b0;
        end
        rstn = 1'b0;
        #(HALF_PERIOD) rstn = 1'b1;
        for (int i = 0; i < 16; i++) begin
            sdi = (i == 15);
            #(HALF_PERIOD) sck = 1'b1;
            read_back[15 - i] = sdo;
            #(HALF_PERIOD) sck = 1'b0;
        end
        #(HALF_PERIOD) csb = 1'b1;
        #(HALF_PERIOD);
        expect_code(16'h0001, "after a frame with a reset 5 edges in");
        check(read_back === RESET_CODE, $sformatf("SDO gave %h after a reset inside the frame, expected 4444", read_back));
        end_case();

        begin_case("outputs known throughout");
        check(unknown_events == 0, $sformatf("%0d changes to an unknown PCODE or SDO after reset", unknown_events));
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
