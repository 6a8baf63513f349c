// ----------------------------------------------------------------------------
// model/tb/tb_nosh_afe.sv: nosh_afe against known answers (synthetic params)
// ----------------------------------------------------------------------------
// Run with +nosh_afe_params=tests/cases/nosh_afe_synthetic.params; the expected values were computed from the
// equations of architecture.md section 1 with those parameters (tests/test_model_params.py holds them).
`default_nettype none
`timescale 1ns/1ps

module tb_nosh_afe;
    real        temp_c = 70.0, vdda = 1.2, iref = 200e-9;
    logic [6:0] ecode = 7'd86;
    logic       pulses = 1'b1, wclk = 1'b0;
    real        iout, f_hz;
    logic       osc;
    logic [31:0] wcount;

    nosh_afe dut (.temp_c, .vdda, .iref, .ecode, .pulses, .wclk, .iout, .f_hz, .osc, .wcount);

    int checks = 0, failures = 0;
    int unsigned rises = 0;
    always @(posedge osc) rises++;

    task automatic near(input string what, input real got, input real want, input real rel);
        checks++;
        if (!(got >= want * (1.0 - rel) && got <= want * (1.0 + rel))) begin
            failures++;
            $display("FAIL %s: %g, expected %g", what, got, want);
        end
    endtask

    task automatic set(input logic [6:0] c, input real t, input real v, input real i);
        ecode = c; temp_c = t; vdda = v; iref = i;
        #1;
    endtask

    // one window of `len_ns`, ended by a wclk edge with a 10 ns pulse
    task automatic window(input real len_ns);
        #(len_ns - 10.0);
        wclk = 1'b1;
        #10.0;
        wclk = 1'b0;
        #1;
    endtask

    longint unsigned sum;
    int unsigned r0;

    initial begin
        #1;
        set(7'd86, 70.0, 1.2, 200e-9);
        near("iout 86 70C", iout, 9.118906101e-10, 1e-6);
        near("f 86 70C", f_hz, 7.112746759e+02, 1e-6);
        set(7'd86, -20.0, 1.2, 200e-9);
        near("iout 86 -20C", iout, 1.493182663e-10, 1e-6);
        near("f 86 -20C", f_hz, 1.045227864e+02, 1e-6);
        set(7'd86, 27.0, 1.2, 200e-9);
        near("f 86 27C (K between points)", f_hz, 3.262540900e+02, 1e-6);
        set(7'd86, 27.0, 1.08, 200e-9);
        near("f 86 27C 1.08V", f_hz, 3.625045444e+02, 1e-6);
        set(7'd86, 27.0, 1.2, 180e-9);
        near("iout 86 27C 180nA", iout, 7.299606355e-10, 1e-6);
        set(7'd29, 27.0, 1.2, 200e-9);
        near("iout 29 27C", iout, 2.539877072e-08, 1e-6);
        near("f 29 27C", f_hz, 1.884024370e+04, 1e-6);
        set(7'd29, 27.0, 0.0, 200e-9);   // supply off: no current, no pulses
        checks++;
        if (iout != 0.0 || f_hz != 0.0) begin
            failures++;
            $display("FAIL vdda 0: iout %g, f %g", iout, f_hz);
        end

        // Counts at 70 C, code 86 (711.27 Hz): the window before is thrown away, then one 1 s window with pulses.
        set(7'd86, 70.0, 1.2, 200e-9);
        window(1e6);
        r0 = rises;
        window(1e9);
        near("wcount over 1 s", real'(wcount), 711.27, 0.0015);
        checks++;
        if (rises - r0 != wcount && rises - r0 != wcount + 1 && rises - r0 + 1 != wcount) begin
            failures++;
            $display("FAIL osc gave %0d rising edges against wcount %0d", rises - r0, wcount);
        end
        // Four 0.25 s windows without pulses: osc stays low, the phase is carried (sum = 711 or 712).
        pulses = 1'b0;
        #1;
        r0 = rises;
        sum = 0;
        repeat (4) begin
            window(0.25e9);
            sum += wcount;
        end
        checks++;
        if (rises != r0 || osc !== 1'b0) begin
            failures++;
            $display("FAIL osc moved with pulses = 0");
        end
        checks++;
        if (sum != 711 && sum != 712) begin
            failures++;
            $display("FAIL four 0.25 s windows gave %0d edges, expected 711 or 712", sum);
        end
        // A step of f with pulses on: at 104.5 Hz (half period 4.8 ms), then 18.84 kHz; osc must follow the new
        // f at once, not after the half period worked out at the old one.
        pulses = 1'b1;
        set(7'd86, -20.0, 1.2, 200e-9);
        #3e6;
        set(7'd29, 27.0, 1.2, 200e-9);
        r0 = rises;
        #10e6;
        near("osc edges in 10 ms after a step to 18.84 kHz", real'(rises - r0), 188.4, 0.01);
        $display("tb_nosh_afe: checks = %0d, failures = %0d", checks, failures);
        if (failures != 0) $fatal(1, "tb_nosh_afe: %0d failures", failures);
        $finish;
    end
endmodule

`default_nettype wire
