// Real-number model of the trimmed second-order gm-C low-pass filter, solved with a fixed step.
`timescale 1ps/1fs
`default_nettype none

module lpf_model #(
    parameter string PARAMS = "",                    // empty: the file named by +params=
    parameter real   STEP   = 10.0                    // ps, against 637 ps for 1/(2 pi 250 MHz)
) (
    input  var real        vin,                      // differential input, V
    input  wire logic [4:0] code,
    input  var real        gm_scale,                 // 1.0 in use, other values in the controller's tests
    output var real        vout                      // differential output, V
);
    localparam real PI = 3.14159265358979;
    localparam real H  = STEP * 1.0e-12;

    // PARAMETERS, READ FROM PARAMS
    real n_gm1, n_gm2, n_gq, n_gm3;                  // unit counts
    real gm_unit [0:31];                             // S, one unit's gm at each code
    real go_unit [0:31];                             // S, one unit's output conductance at each code
    real gm_pole;                                    // Hz, the pole that gives a unit's excess phase
    real cx, cy;                                     // F, each node per side, loads included
    real gx_extra, gy_extra;                         // S, conductance at X and Y besides the units
    real follower_gain, follower_pole;               // Y to the output pins, V/V and Hz
    real hp_corner;                                  // Hz, the coupling's high-pass corner
    real k3;                                         // 1/V^2, a unit's cubic term, i = gm (v - k3 v^3)

    // STATE
    real vx, vy;                                     // integrating nodes
    real vh;                                         // Y after the coupling capacitor
    real vo;
    real u, u_last, du;                              // input, held over a step, and its slope

    assign vout = vo;

    // EQUATIONS
    // Each unit gives gm (f(v) - tau dv/dt), with f(v) = v - k3 v^3 and tau = 1 / (2 pi gm_pole): its
    // excess phase to first order, which keeps the step free of the pole's time constant near 6 ps.
    //   Cx dvx/dt = n_gm1 gm (f(u) - tau du/dt) - n_gm2 gm (f(vy) - tau dvy/dt) - n_gq gm (f(vx) - tau dvx/dt) - Gx vx
    //   Cy dvy/dt = n_gm3 gm (f(vx) - tau dvx/dt) - Gy vy
    //   dvh/dt = dvy/dt - 2 pi hp_corner vh
    //   dvo/dt = 2 pi follower_pole (follower_gain vh - vo)
    // with Gx = go (n_gm1 + n_gm2 + n_gq) + gx_extra and Gy = go n_gm3 + gy_extra.
    function automatic real f(input real v);
        return v - k3 * v * v * v;
    endfunction

    task automatic slopes(input real s_vx, s_vy, s_vh, s_vo, output real d_vx, d_vy, d_vh, d_vo);
        real gm, tau, gx, gy, rx, ry, a11, a12, a21, a22, det;
        gm = gm_unit[code] * gm_scale;
        tau = 1.0 / (2.0 * PI * gm_pole);
        gx = go_unit[code] * (n_gm1 + n_gm2 + n_gq) + gx_extra;
        gy = go_unit[code] * n_gm3 + gy_extra;

        // The tau terms tie dvx/dt and dvy/dt, so the two node equations are solved together.
        rx = n_gm1 * gm * (f(u) - tau * du) - n_gm2 * gm * f(s_vy) - n_gq * gm * f(s_vx) - gx * s_vx;
        ry = n_gm3 * gm * f(s_vx) - gy * s_vy;
        a11 = cx - n_gq * gm * tau;
        a12 = -n_gm2 * gm * tau;
        a21 = n_gm3 * gm * tau;
        a22 = cy;
        det = a11 * a22 - a12 * a21;
        d_vx = (rx * a22 - a12 * ry) / det;
        d_vy = (a11 * ry - a21 * rx) / det;
        d_vh = d_vy - 2.0 * PI * hp_corner * s_vh;
        d_vo = 2.0 * PI * follower_pole * (follower_gain * s_vh - s_vo);
    endtask

    // SOLVER, HEUN'S METHOD
    real a_vx, a_vy, a_vh, a_vo;
    real b_vx, b_vy, b_vh, b_vo;

    initial begin
        vx = 0.0; vy = 0.0; vh = 0.0; vo = 0.0; u_last = 0.0;
        read_parameters();
        forever begin
            #(STEP);
            u = vin;
            du = (u - u_last) / H;
            u_last = u;
            if ($isunknown(code))
                $fatal(1, "lpf_model: code is unknown at %0t ps", $time);
            slopes(vx, vy, vh, vo, a_vx, a_vy, a_vh, a_vo);
            slopes(vx + H * a_vx, vy + H * a_vy, vh + H * a_vh, vo + H * a_vo, b_vx, b_vy, b_vh, b_vo);
            vx = vx + 0.5 * H * (a_vx + b_vx);
            vy = vy + 0.5 * H * (a_vy + b_vy);
            vh = vh + 0.5 * H * (a_vh + b_vh);
            vo = vo + 0.5 * H * (a_vo + b_vo);
        end
    end

    // PARAMETER FILE
    // One "name value" a line, and "unit CODE GM GO" for each of the 32 codes. A missing name, a missing
    // code, an unknown name or a line that does not parse stops the simulation.
    task automatic read_parameters();
        integer file, count, code_read, units, given, index;
        string  line, path;
        logic [8*24-1:0] name;                        // Icarus reads %s into a vector, not a string
        real    value, go;
        bit     seen [0:12];
        bit     seen_unit [0:31];

        path = PARAMS;
        if (path == "" && !$value$plusargs("params=%s", path))
            $fatal(1, "lpf_model: no parameter file, neither PARAMS nor +params=");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lpf_model: can't open %s", path);
        for (index = 0; index < 13; index++) seen[index] = 1'b0;
        for (index = 0; index < 32; index++) seen_unit[index] = 1'b0;
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "unit %d %f %f", code_read, value, go) == 3) begin
                if (code_read < 0 || code_read > 31 || value <= 0.0)
                    $fatal(1, "lpf_model: bad unit line in %s: %s", path, line);
                gm_unit[code_read] = value;
                go_unit[code_read] = go;
                seen_unit[code_read] = 1'b1;
                continue;
            end
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "lpf_model: can't parse in %s: %s", path, line);
            case (name)
                "n_gm1":         begin n_gm1 = value;         seen[0] = 1'b1; end
                "n_gm2":         begin n_gm2 = value;         seen[1] = 1'b1; end
                "n_gq":          begin n_gq = value;          seen[2] = 1'b1; end
                "n_gm3":         begin n_gm3 = value;         seen[3] = 1'b1; end
                "gm_pole":       begin gm_pole = value;       seen[4] = 1'b1; end
                "cx":            begin cx = value;            seen[5] = 1'b1; end
                "cy":            begin cy = value;            seen[6] = 1'b1; end
                "gx_extra":      begin gx_extra = value;      seen[7] = 1'b1; end
                "gy_extra":      begin gy_extra = value;      seen[8] = 1'b1; end
                "follower_gain": begin follower_gain = value; seen[9] = 1'b1; end
                "follower_pole": begin follower_pole = value; seen[10] = 1'b1; end
                "hp_corner":     begin hp_corner = value;     seen[11] = 1'b1; end
                "k3":            begin k3 = value;            seen[12] = 1'b1; end
                default:         $fatal(1, "lpf_model: unknown parameter %s in %s", name, path);
            endcase
        end
        $fclose(file);

        given = 0;
        units = 0;
        for (index = 0; index < 13; index++) given += seen[index];
        for (index = 0; index < 32; index++) units += seen_unit[index];
        if (given != 13 || units != 32)
            $fatal(1, "lpf_model: %s gives %0d of 13 parameters and %0d of 32 units", path, given, units);
        if (cx <= 0.0 || cy <= 0.0 || gm_pole <= 0.0 || follower_pole <= 0.0 || hp_corner < 0.0)
            $fatal(1, "lpf_model: a capacitance or pole in %s is not positive", path);
        if (2.0 * PI * follower_pole * H > 0.5)
            $fatal(1, "lpf_model: the follower pole in %s is too fast for the %0.1f ps step", path, STEP);
    endtask
endmodule

`default_nettype wire
