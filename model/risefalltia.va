// RiseFallTIA behavioural model; bench/fit_model.py fits its parameters at one corner

`include "constants.vams"
`include "disciplines.vams"

module risefalltia(VDD, VSS, IN, VREF, IREF, RANGE, OUT);
    inout VDD, VSS, IN, VREF, IREF, RANGE, OUT;
    electrical VDD, VSS, IN, VREF, IREF, RANGE, OUT;
    electrical range_state, first, second, second_slope, OTA_OUT, F100, F10, SENSE, buffer_core, buffer_slope, boost_low, boost;
    electrical ota_ripple, ota_ripple_slope, ota_supply, buffer_supply;
    electrical dark_ripple, dark_ripple_slope, mid_ripple, mid_ripple_slope, full_ripple, full_ripple_slope;

    // bias
    parameter real iref_nominal = 10e-6 from (0:inf);
    parameter real viref = 0.5 from (0:inf);
    parameter real iquiescent = 250e-6 from [0:inf);

    // OTA
    parameter real a0 = 6000 from (0:inf);
    parameter real fp1 = 4e3 from (0:inf);
    parameter real fp2 = 70e6 from (0:inf);
    parameter real q2 = 0.7 from (0:inf);
    parameter real fz = 1e12 from (0:inf);
    parameter real cin = 0.1e-12 from [0:inf);
    parameter real rota = 100 from (0:inf);
    parameter real isource = 66e-6 from (0:inf);
    parameter real isink = 1e-3 from (0:inf);
    parameter real ota_low = 0.05 from [0:inf);
    parameter real ota_high = 0.15 from [0:inf);
    parameter real vsat = 0.05 from (0:inf);
    // input pair's linear range, so the first stage slews at 2 pi a0 fp1 vlinear, and the
    // first stage's swing past the rails
    parameter real vlinear = 0.1 from (0:inf);
    parameter real swing = 0.5 from (0:inf);
    parameter real knee = 0.05 from (0:inf);

    // OTA supply path, input-referred, about the corner's supply
    parameter real vnominal = 1.2 from (0:inf);
    parameter real sh0 = 0;
    parameter real sh1 = 0;
    parameter real sh2 = 0;
    parameter real sd1 = 0 from [0:inf);
    parameter real sd2 = 0 from [0:inf);

    // feedback network
    parameter real r100 = 100e3 from (0:inf);
    parameter real c100 = 1.0e-12 from [0:inf);
    parameter real rg100 = 5e3 from (0:inf);
    parameter real rs100 = 5e3 from (0:inf);
    parameter real r10 = 10e3 from (0:inf);
    parameter real c10 = 2.2e-12 from [0:inf);
    parameter real rg10 = 1e3 from (0:inf);
    parameter real rs10 = 5e3 from (0:inf);
    parameter real range_width = 0.05 from (0:inf);
    parameter real range_delay = 2e-9 from (0:inf);

    // buffer
    parameter real gbuf = 0.99 from (0:inf);
    parameter real vshift = 0.2;
    parameter real fbuf = 80e6 from (0:inf);
    parameter real qbuf = 0.6 from (0:inf);
    parameter real cbuf = 50e-15 from [0:inf);
    // rise boost, small signal: kboost s / (s + wboost) / (1 + s/wboost_pole) from OTA_OUT
    // into the buffer
    parameter real kboost = 0 from [0:inf);
    parameter real fboost = 5e6 from (0:inf);
    parameter real fboost_pole = 50e6 from (0:inf);
    // The boost device idles near off, so a falling OTA_OUT can take away only its idle
    // current: the path saturates on that side within about 2 nUt at its gate. Not fitted.
    parameter real boost_floor = 0.04 from (0:inf);
    parameter real rout = 5 from (0:inf);
    parameter real irise = 200e-6 from (0:inf);
    parameter real ifall = 200e-6 from (0:inf);

    // buffer supply path: one biquad fitted at each of three SENSE levels
    parameter real sense_dark = 0.3;
    parameter real sense_mid = 0.425;
    parameter real sense_full = 0.55;
    parameter real bh0_dark = 0;
    parameter real bh1_dark = 0;
    parameter real bh2_dark = 0;
    parameter real bd1_dark = 0 from [0:inf);
    parameter real bd2_dark = 0 from [0:inf);
    parameter real bh0_mid = 0;
    parameter real bh1_mid = 0;
    parameter real bh2_mid = 0;
    parameter real bd1_mid = 0 from [0:inf);
    parameter real bd2_mid = 0 from [0:inf);
    parameter real bh0_full = 0;
    parameter real bh1_full = 0;
    parameter real bh2_full = 0;
    parameter real bd1_full = 0 from [0:inf);
    parameter real bd2_full = 0 from [0:inf);

    // junctions at the pins, 1 mS past a rail
    parameter real gclamp = 1e-3 from (0:inf);
    parameter real vclamp = 0.025 from (0:inf);

    // state nodes: unit conductance, and the time scale of derivative nodes
    parameter real gunit = 1e-3 from (0:inf);
    parameter real tunit = 1e-9 from (0:inf);

    analog function real beyond;
        input excess, width;
        real excess, width;
        if (excess > 0)
            beyond = excess + width * ln(1 + exp(-excess / width));
        else
            beyond = width * ln(1 + exp(excess / width));
    endfunction

    analog function real soft_limit;
        input value, low, high, knee;
        real value, low, high, knee;
        if (value > high - knee)
            soft_limit = high - knee * exp(-(value - high + knee) / knee);
        else if (value < low + knee)
            soft_limit = low + knee * exp((value - low - knee) / knee);
        else
            soft_limit = value;
    endfunction

    real vdd, ripple, scale, select, differential, target, drive, output_drive, level, weight_dark, weight_mid, weight_full, boost_drive;

    analog begin
        vdd = V(VDD, VSS);
        ripple = vdd - vnominal;

        // bias: IREF sees a diode, and every bias current follows it
        I(IREF, VSS) <+ V(IREF, VSS) * iref_nominal / viref;
        scale = V(IREF, VSS) / viref;
        I(VDD, VSS) <+ iquiescent * scale;

        // pin junctions
        I(VSS, IN) <+ gclamp * beyond(V(VSS, IN), vclamp);
        I(OTA_OUT, VDD) <+ gclamp * beyond(V(OTA_OUT, VDD), vclamp);
        I(VSS, OTA_OUT) <+ gclamp * beyond(V(VSS, OTA_OUT), vclamp);
        I(OUT, VDD) <+ gclamp * beyond(V(OUT, VDD), vclamp);
        I(VSS, OUT) <+ gclamp * beyond(V(VSS, OUT), vclamp);

        // range select: RANGE high selects 10 kOhm, after the decode's delay
        I(range_state, VSS) <+ gunit * (V(range_state, VSS) - V(RANGE, VSS));
        I(range_state, VSS) <+ ddt(gunit * range_delay * V(range_state, VSS));
        select = 0.5 * (1 + tanh((V(range_state, VSS) - 0.5 * vdd) / range_width));

        // OTA supply path, input-referred: (sh0 + sh1 s + sh2 s^2) / (1 + sd1 s + sd2 s^2)
        I(ota_ripple_slope, VSS) <+ gunit * V(ota_ripple_slope, VSS) - ddt(gunit * tunit * V(ota_ripple, VSS));
        I(ota_ripple, VSS) <+ gunit * (V(ota_ripple, VSS) + sd1 / tunit * V(ota_ripple_slope, VSS) - ripple);
        I(ota_ripple, VSS) <+ ddt(gunit * sd2 / tunit * V(ota_ripple_slope, VSS));
        I(ota_supply, VSS) <+ gunit * (V(ota_supply, VSS) - sh0 * V(ota_ripple, VSS) - sh1 / tunit * V(ota_ripple_slope, VSS));
        I(ota_supply, VSS) <+ ddt(-gunit * sh2 / tunit * V(ota_ripple_slope, VSS));

        // OTA: A(s) = a0 / (1 + s/wp1) * (1 + s/wz) / (1 + s/(wp2 q2) + s^2/wp2^2), VREF on the + input
        differential = V(VREF, VSS) - V(IN, VSS) + V(ota_supply, VSS);
        I(first, VSS) <+ gunit * (V(first, VSS) - a0 * vlinear * tanh(differential / vlinear));
        I(first, VSS) <+ ddt(gunit * V(first, VSS) / (`M_TWO_PI * fp1));
        I(first, VSS) <+ gunit * a0 * (beyond(V(first, VSS) - vdd - swing, vclamp) - beyond(-swing - V(first, VSS), vclamp));
        I(second_slope, VSS) <+ gunit * V(second_slope, VSS) - ddt(gunit * tunit * V(second, VSS));
        I(second, VSS) <+ gunit * (V(second, VSS) + V(second_slope, VSS) / (`M_TWO_PI * fp2 * q2 * tunit) - V(first, VSS));
        I(second, VSS) <+ ddt(gunit * V(second_slope, VSS) / (`M_TWO_PI * `M_TWO_PI * fp2 * fp2 * tunit));
        I(IN, VSS) <+ ddt(cin * V(IN, VSS));

        // OTA output swing, soft within a knee of its limits
        target = V(second, VSS) + V(second_slope, VSS) / (`M_TWO_PI * fz * tunit);
        target = soft_limit(target, ota_low, vdd - ota_high, knee);

        // OTA output stage: sources at most its bias current, and neither side passes its rail.
        // rota only makes the output follow its target; the fitted gain already holds the
        // OTA's own output resistance, because the block run loads it as the channel does.
        // Its 100 Ohm costs under 2% of loop gain at 10 MHz; 10 Ohm stalled the operating point.
        drive = (target - V(OTA_OUT, VSS)) / rota;
        if (drive > 0)
            output_drive = isource * scale * tanh(drive / (isource * scale)) * tanh(V(VDD, OTA_OUT) / vsat);
        else
            output_drive = isink * tanh(drive / isink) * tanh(V(OTA_OUT, VSS) / vsat);
        I(VDD, OTA_OUT) <+ max(output_drive, 0);
        I(OTA_OUT, VSS) <+ max(-output_drive, 0);

        // force gates
        I(OTA_OUT, F100) <+ V(OTA_OUT, F100) * ((1 - select) / rg100 + 1e-12);
        I(OTA_OUT, F10) <+ V(OTA_OUT, F10) * (select / rg10 + 1e-12);

        // feedback resistors and capacitors
        I(F100, IN) <+ V(F100, IN) / r100 + ddt(c100 * V(F100, IN));
        I(F10, IN) <+ V(F10, IN) / r10 + ddt(c10 * V(F10, IN));

        // sense gates into the buffer's input
        I(F100, SENSE) <+ V(F100, SENSE) * ((1 - select) / rs100 + 1e-12);
        I(F10, SENSE) <+ V(F10, SENSE) * (select / rs10 + 1e-12);
        I(SENSE, VSS) <+ ddt(cbuf * V(SENSE, VSS));

        // rise boost: OTA_OUT less its low-pass at fboost, then a pole at fboost_pole
        I(boost_low, VSS) <+ gunit * (V(boost_low, VSS) - V(OTA_OUT, VSS));
        I(boost_low, VSS) <+ ddt(gunit * V(boost_low, VSS) / (`M_TWO_PI * fboost));
        I(boost, VSS) <+ gunit * (V(boost, VSS) - V(OTA_OUT, VSS) + V(boost_low, VSS));
        I(boost, VSS) <+ ddt(gunit * V(boost, VSS) / (`M_TWO_PI * fboost_pole));

        // buffer: (gbuf SENSE + boost) / (1 + s/(wb qbuf) + s^2/wb^2), then the level shift
        I(buffer_slope, VSS) <+ gunit * V(buffer_slope, VSS);
        I(buffer_slope, VSS) <+ ddt(-gunit * V(buffer_core, VSS) / (`M_TWO_PI * fbuf));
        I(buffer_core, VSS) <+ gunit * (V(buffer_core, VSS) + V(buffer_slope, VSS) / qbuf - gbuf * V(SENSE, VSS));
        boost_drive = V(boost, VSS);
        if (boost_drive < 0)
            boost_drive = -boost_floor * (1 - exp(boost_drive / boost_floor));
        I(buffer_core, VSS) <+ -gunit * kboost * boost_drive;
        I(buffer_core, VSS) <+ ddt(gunit * V(buffer_slope, VSS) / (`M_TWO_PI * fbuf));

        // buffer supply path at each fitted level: (bh0 + bh1 s + bh2 s^2) / (1 + bd1 s + bd2 s^2)
        I(dark_ripple_slope, VSS) <+ gunit * V(dark_ripple_slope, VSS) - ddt(gunit * tunit * V(dark_ripple, VSS));
        I(dark_ripple, VSS) <+ gunit * (V(dark_ripple, VSS) + bd1_dark / tunit * V(dark_ripple_slope, VSS) - ripple);
        I(dark_ripple, VSS) <+ ddt(gunit * bd2_dark / tunit * V(dark_ripple_slope, VSS));
        I(mid_ripple_slope, VSS) <+ gunit * V(mid_ripple_slope, VSS) - ddt(gunit * tunit * V(mid_ripple, VSS));
        I(mid_ripple, VSS) <+ gunit * (V(mid_ripple, VSS) + bd1_mid / tunit * V(mid_ripple_slope, VSS) - ripple);
        I(mid_ripple, VSS) <+ ddt(gunit * bd2_mid / tunit * V(mid_ripple_slope, VSS));
        I(full_ripple_slope, VSS) <+ gunit * V(full_ripple_slope, VSS) - ddt(gunit * tunit * V(full_ripple, VSS));
        I(full_ripple, VSS) <+ gunit * (V(full_ripple, VSS) + bd1_full / tunit * V(full_ripple_slope, VSS) - ripple);
        I(full_ripple, VSS) <+ ddt(gunit * bd2_full / tunit * V(full_ripple_slope, VSS));

        // blended quadratically in the SENSE level through the three
        level = min(max(V(SENSE, VSS), sense_dark), sense_full);
        weight_dark = (level - sense_mid) * (level - sense_full) / ((sense_dark - sense_mid) * (sense_dark - sense_full));
        weight_mid = (level - sense_dark) * (level - sense_full) / ((sense_mid - sense_dark) * (sense_mid - sense_full));
        weight_full = (level - sense_dark) * (level - sense_mid) / ((sense_full - sense_dark) * (sense_full - sense_mid));
        I(buffer_supply, VSS) <+ gunit * V(buffer_supply, VSS);
        I(buffer_supply, VSS) <+ -gunit * weight_dark * (bh0_dark * V(dark_ripple, VSS) + bh1_dark / tunit * V(dark_ripple_slope, VSS));
        I(buffer_supply, VSS) <+ -gunit * weight_dark * bh2_dark / tunit * ddt(V(dark_ripple_slope, VSS));
        I(buffer_supply, VSS) <+ -gunit * weight_mid * (bh0_mid * V(mid_ripple, VSS) + bh1_mid / tunit * V(mid_ripple_slope, VSS));
        I(buffer_supply, VSS) <+ -gunit * weight_mid * bh2_mid / tunit * ddt(V(mid_ripple_slope, VSS));
        I(buffer_supply, VSS) <+ -gunit * weight_full * (bh0_full * V(full_ripple, VSS) + bh1_full / tunit * V(full_ripple_slope, VSS));
        I(buffer_supply, VSS) <+ -gunit * weight_full * bh2_full / tunit * ddt(V(full_ripple_slope, VSS));

        // buffer output: rout, rising and falling currents limited, rails as the OTA's
        drive = (V(buffer_core, VSS) + vshift + V(buffer_supply, VSS) - V(OUT, VSS)) / rout;
        if (drive > 0)
            output_drive = irise * scale * tanh(drive / (irise * scale)) * tanh(V(VDD, OUT) / vsat);
        else
            output_drive = ifall * scale * tanh(drive / (ifall * scale)) * tanh(V(OUT, VSS) / vsat);
        I(VDD, OUT) <+ max(output_drive, 0);
        I(OUT, VSS) <+ max(-output_drive, 0);
    end
endmodule
