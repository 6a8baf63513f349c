// ----------------------------------------------------------------------------
// model/tb/model_points.sv: nosh_afe's I_OUT and f at listed points
// ----------------------------------------------------------------------------
// +cases=FILE holds one point a line: code temp_c vdda iref; prints "point code temp_c iout f" for each.
`default_nettype none
`timescale 1ns/1ps

module model_points;
    real         temp_c = 27.0, vdda = 1.2, iref = 200e-9;
    logic [6:0]  ecode = '0;
    real         iout, f_hz;
    logic        osc;
    logic [31:0] wcount;

    nosh_afe afe (.temp_c, .vdda, .iref, .ecode, .pulses(1'b0), .wclk(1'b0), .iout, .f_hz, .osc, .wcount);

    initial begin
        string path;
        int fd, n, code, points;
        real t, v, i;
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "model_points: no +cases=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_points: cannot open %s", path);
        points = 0;
        #1;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %g %g %g\n", code, t, v, i);
            if (n == -1) break;
            if (n != 4 || code < 0 || code > 127) $fatal(1, "model_points: garbled line %0d of %s", points + 1, path);
            ecode = 7'(code);
            temp_c = t;
            vdda = v;
            iref = i;
            #1;
            $display("point %0d %.6g %.10e %.10e", code, temp_c, iout, f_hz);
            points++;
        end
        $fclose(fd);
        if (points == 0) $fatal(1, "model_points: no points in %s", path);
        $finish;
    end
endmodule

`default_nettype wire
