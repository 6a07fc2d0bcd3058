// Behavioural VCII- of the Sylvect core, with its parameters fitted at one corner.
`include "constants.vams"
`include "disciplines.vams"

module sylvect_vcii(VDD, VSS, AG, IREF, D3, D2, D1, D0, Y, X, Z);
    inout VDD, VSS, AG, IREF, D3, D2, D1, D0, Y, X, Z;
    electrical VDD, VSS, AG, IREF, D3, D2, D1, D0, Y, X, Z;
    electrical channel, conveyed, alpha_out, alpha_slope;

    // Y PORT, ONE VALUE A CODE
    parameter real ry0 = 3.3k from (0:inf);
    parameter real ry1 = 3.1k from (0:inf);
    parameter real ry2 = 2.9k from (0:inf);
    parameter real ry3 = 2.8k from (0:inf);
    parameter real ry4 = 2.6k from (0:inf);
    parameter real ry5 = 2.5k from (0:inf);
    parameter real ry6 = 2.4k from (0:inf);
    parameter real ry7 = 2.3k from (0:inf);
    parameter real ry8 = 2.2k from (0:inf);
    parameter real ry9 = 2.1k from (0:inf);
    parameter real ry10 = 2.0k from (0:inf);
    parameter real ry11 = 1.9k from (0:inf);
    parameter real ry12 = 1.85k from (0:inf);
    parameter real ry13 = 1.8k from (0:inf);
    parameter real ry14 = 1.7k from (0:inf);
    parameter real ry15 = 1.65k from (0:inf);
    parameter real cy0 = 0.0;
    parameter real cy1 = 0.0;
    parameter real cy2 = 0.0;
    parameter real cy3 = 0.0;
    parameter real cy4 = 0.0;
    parameter real cy5 = 0.0;
    parameter real cy6 = 0.0;
    parameter real cy7 = 0.0;
    parameter real cy8 = 0.0;
    parameter real cy9 = 0.0;
    parameter real cy10 = 0.0;
    parameter real cy11 = 0.0;
    parameter real cy12 = 0.0;
    parameter real cy13 = 0.0;
    parameter real cy14 = 0.0;
    parameter real cy15 = 0.0;
    parameter real fy0 = 20M from (0:inf);
    parameter real fy1 = 20M from (0:inf);
    parameter real fy2 = 20M from (0:inf);
    parameter real fy3 = 20M from (0:inf);
    parameter real fy4 = 20M from (0:inf);
    parameter real fy5 = 20M from (0:inf);
    parameter real fy6 = 20M from (0:inf);
    parameter real fy7 = 20M from (0:inf);
    parameter real fy8 = 20M from (0:inf);
    parameter real fy9 = 20M from (0:inf);
    parameter real fy10 = 20M from (0:inf);
    parameter real fy11 = 20M from (0:inf);
    parameter real fy12 = 20M from (0:inf);
    parameter real fy13 = 20M from (0:inf);
    parameter real fy14 = 20M from (0:inf);
    parameter real fy15 = 20M from (0:inf);
    parameter real ib0 = 8.0u from (0:inf);
    parameter real ib1 = 8.7u from (0:inf);
    parameter real ib2 = 9.5u from (0:inf);
    parameter real ib3 = 10.2u from (0:inf);
    parameter real ib4 = 10.9u from (0:inf);
    parameter real ib5 = 11.7u from (0:inf);
    parameter real ib6 = 12.4u from (0:inf);
    parameter real ib7 = 13.1u from (0:inf);
    parameter real ib8 = 13.9u from (0:inf);
    parameter real ib9 = 14.6u from (0:inf);
    parameter real ib10 = 15.3u from (0:inf);
    parameter real ib11 = 16.1u from (0:inf);
    parameter real ib12 = 16.8u from (0:inf);
    parameter real ib13 = 17.5u from (0:inf);
    parameter real ib14 = 18.3u from (0:inf);
    parameter real ib15 = 19.0u from (0:inf);

    // Y TO X
    parameter real beta = 1.0;
    parameter real fbeta = 20M from (0:inf);     // node-2 pole
    parameter real rx = 1M from (0:inf);
    parameter real cx = 0.5p from [0:inf);

    // X TO Z, CLOSED-LOOP BUFFER AT ITS LOAD
    parameter real alpha = 1.0;
    parameter real falpha = 9M from (0:inf);
    parameter real qalpha = 0.7 from (0:inf);
    parameter real rz = 100 from (0:inf);

    // REFERENCE PIN
    parameter real riref = 70k from (0:inf);

    integer code;
    real threshold, ry, fy, cy, ib, vy, iy, wa;

    analog begin
        // CODE FROM THE PINS
        threshold = 0.5 * V(VDD, VSS);
        code = 0;
        if (V(D0, VSS) > threshold) code = code + 1;
        if (V(D1, VSS) > threshold) code = code + 2;
        if (V(D2, VSS) > threshold) code = code + 4;
        if (V(D3, VSS) > threshold) code = code + 8;

        case (code)
            0: begin ry = ry0; fy = fy0; cy = cy0; ib = ib0; end
            1: begin ry = ry1; fy = fy1; cy = cy1; ib = ib1; end
            2: begin ry = ry2; fy = fy2; cy = cy2; ib = ib2; end
            3: begin ry = ry3; fy = fy3; cy = cy3; ib = ib3; end
            4: begin ry = ry4; fy = fy4; cy = cy4; ib = ib4; end
            5: begin ry = ry5; fy = fy5; cy = cy5; ib = ib5; end
            6: begin ry = ry6; fy = fy6; cy = cy6; ib = ib6; end
            7: begin ry = ry7; fy = fy7; cy = cy7; ib = ib7; end
            8: begin ry = ry8; fy = fy8; cy = cy8; ib = ib8; end
            9: begin ry = ry9; fy = fy9; cy = cy9; ib = ib9; end
            10: begin ry = ry10; fy = fy10; cy = cy10; ib = ib10; end
            11: begin ry = ry11; fy = fy11; cy = cy11; ib = ib11; end
            12: begin ry = ry12; fy = fy12; cy = cy12; ib = ib12; end
            13: begin ry = ry13; fy = fy13; cy = cy13; ib = ib13; end
            14: begin ry = ry14; fy = fy14; cy = cy14; ib = ib14; end
            default: begin ry = ry15; fy = fy15; cy = cy15; ib = ib15; end
        endcase

        // Y: COMMON GATE IN WEAK INVERSION
        // The channel current of the common-gate device falls as exp(-v/(ib*ry)) about its bias.
        // At the port v is vy lagged by the pole fy, which gives the conductance its fall across
        // the band, and Cy carries the rest of the Y current.
        vy = V(Y, AG);
        I(channel) <+ V(channel) - vy + ddt(V(channel)) / (`M_TWO_PI * fy);
        I(Y, AG) <+ ib * (1.0 - limexp(-V(channel) / (ib * ry))) + cy * ddt(vy);

        // CONVEYED CURRENT, ONE POLE
        // V(conveyed) is the conveyed current in amperes. Its pole is fitted to |Ix/vy| across the
        // band, so it also holds the fall of the port conductance.
        iy = ib * (1.0 - limexp(-vy / (ib * ry)));
        I(conveyed) <+ V(conveyed) - iy + ddt(V(conveyed)) / (`M_TWO_PI * fbeta);

        // X: IX = -BETA * IY LEAVES THE PORT
        I(X, AG) <+ beta * V(conveyed) + V(X, AG) / rx + cx * ddt(V(X, AG));

        // Z: SECOND-ORDER CLOSED LOOP BEHIND RZ
        wa = `M_TWO_PI * falpha;
        I(alpha_slope) <+ V(alpha_slope) - ddt(V(alpha_out));
        I(alpha_out) <+ V(alpha_out) + V(alpha_slope) / (qalpha * wa) + ddt(V(alpha_slope)) / (wa * wa) - alpha * V(X, AG);
        I(Z, AG) <+ (V(Z, AG) - V(alpha_out)) / rz;

        I(IREF, VSS) <+ V(IREF, VSS) / riref;
    end
endmodule
