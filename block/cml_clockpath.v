// Divide-by-4 CML clock path that uses every library cell.
module cml_clockpath (
    input IN,
    input IN_b,
    output OUT,
    output OUT_b,
    input STBY,
    input IREF,
    inout VDD,
    inout VSS
);
    // VDD and VSS reach the cells through OpenROAD's global connections.
    wire clock, clock_b;
    wire first_master, first_master_b;
    wire half, half_b;
    wire half_buffered, half_buffered_b;
    wire second_clock, second_clock_b;
    wire second_master, second_master_b;
    wire quarter, quarter_b;
    wire VBN, VBP;

    // BIAS AND INPUT
    cml_bias bias (.IREF(IREF), .VBN(VBN), .VBP(VBP), .STBY(STBY));

    cml_buf_x1 input_buffer (.A(IN), .A_b(IN_b), .Y(clock), .Y_b(clock_b),
        .VBN(VBN), .VBP(VBP), .STBY(STBY));

    // FIRST STAGE
    // The slave's outputs cross back into the master.
    cml_dlatch_r_sleep first_master_latch (.D(half_b), .D_b(half), .CLK(clock), .CLK_b(clock_b),
        .Q(first_master), .Q_b(first_master_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));
    cml_dlatch_r first_slave_latch (.D(first_master), .D_b(first_master_b), .CLK(clock_b), .CLK_b(clock),
        .Q(half), .Q_b(half_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));

    // SECOND STAGE
    // Two buffers in a row clock the second stage. With fast transistors at
    // 125 C the first stage's slow edges leave one buffer's output too small
    // for the second stage to keep dividing.
    cml_buf_x1 stage_buffer (.A(half), .A_b(half_b), .Y(half_buffered), .Y_b(half_buffered_b),
        .VBN(VBN), .VBP(VBP), .STBY(STBY));
    cml_buf_x1 second_clock_buffer (.A(half_buffered), .A_b(half_buffered_b), .Y(second_clock), .Y_b(second_clock_b),
        .VBN(VBN), .VBP(VBP), .STBY(STBY));
    cml_dlatch_p_sleep second_master_latch (.D(quarter_b), .D_b(quarter), .CLK(second_clock), .CLK_b(second_clock_b),
        .Q(second_master), .Q_b(second_master_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));
    cml_dlatch_p second_slave_latch (.D(second_master), .D_b(second_master_b), .CLK(second_clock_b), .CLK_b(second_clock),
        .Q(quarter), .Q_b(quarter_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));

    // OUTPUT
    cml_buf_x1 output_buffer (.A(quarter), .A_b(quarter_b), .Y(OUT), .Y_b(OUT_b),
        .VBN(VBN), .VBP(VBP), .STBY(STBY));
endmodule
