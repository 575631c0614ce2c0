`include "disciplines.vams"
`include "constants.vams"

// smooth step, exactly 0 or 1 once its argument is past 20
`define STEP(u) (0.5 * (1 + tanh(u)))

// register bit read through a sharp threshold
`define BIT(node) `STEP(sharpbit * (V(node) - 0.5))

// bit k of a whole number
`define DIGIT(value, k) (floor((value) / pow(2, k)) - 2 * floor((value) / pow(2, (k) + 1)))

// wrap a count of VCO cycles into -32 to 32
`define WRAP(x) ((x) - 64 * floor(((x) + 32) / 64))

// register bit loaded while open, and forced to its restart value
// A weak pull towards the bit's own reading keeps the node defined when it is
// neither loaded nor restarted, as in source stepping. storage is small, so
// that a loading bit's current falls below abstol within a few tload. At 1e-12
// its current was judged by reltol alone and held the steps to about 80 ps all
// through the load window.
`define LOAD(node, open, target, start) \
    I(node) <+ storage * ddt(V(node)) + storage / tload * ((open) * (V(node) - (target)) \
        + restarting * (V(node) - (start)) + keeper * (V(node) - `BIT(node)));

module vcodiv(vctrl, restart, p3, p2, p1, p0, div, modulus, phase);
    input vctrl, restart, p3, p2, p1, p0;
    output div, modulus, phase;
    electrical vctrl, restart, p3, p2, p1, p0, div, modulus, phase;

    // cycle start and modulus of the even and the odd divider cycles
    electrical ae0, ae1, ae2, ae3, ae4, ae5, me0, me1, me2, me3, me4, me5;
    electrical ao0, ao1, ao2, ao3, ao4, ao5, mo0, mo1, mo2, mo3, mo4, mo5;

    parameter real f0 = 2.4e9;
    parameter real kvco = 50e6;
    parameter real v0 = 0.9;
    parameter real vdd = 1.8;
    parameter real latency = 31;
    parameter real phase0 = 3;
    parameter real sharpness = 22.6;
    parameter real opening = 6;
    parameter real closing = 14;
    parameter real sharpwindow = 20;
    parameter real sharpbit = 100;
    parameter real tload = 0.2e-9;
    parameter real storage = 1e-18;
    parameter real keeper = 1e-6;
    parameter real maxstep = 1e-9;
    parameter real steprelease = 0.02e-12;
    parameter real edgestep = 0.1;
    parameter real edgelead = 0.2;
    parameter real phasespan = 4;

    real released, restarting, frequency, theta;
    real word, next, starte, moduluse, startodd, moduluso, sumeven, sumodd;
    real te, to, windowe, windowo, opene, openo, livee, liveo, neare, nearo, ahead;

    // VCO cycles that the next step may take at count cycles from a divider edge
    analog function real ahead_of;
        input count, step, lead;
        real count, step, lead;
        begin
            // a point that lands just short of the pulse counts as inside it
            if (count < -lead - 0.5 * step)
                ahead_of = -lead - count;
            else if (count < 1 + lead)
                ahead_of = step;
            else
                ahead_of = 64;
        end
    endfunction

    analog begin
        // Restart is taken as a smooth step over the middle tenth of its input
        // swing. ngspice integrates across the ramp by backward Euler, which
        // moves the phase below by half a time step, so the steps there are
        // held to steprelease and every divider edge stays put from run to run.
        released = min(max(5.5 - 10 * V(restart) / vdd, 0), 1);
        restarting = 1 - released * released * (3 - 2 * released);
        frequency = max(f0 + kvco * (V(vctrl) - v0), 0.1 * f0);

        // oscillator phase in VCO cycles
        // Time held in restart is taken out by a second integral, so the
        // phase stands still during restart and no state grows large.
        theta = phase0 + f0 * ($abstime - idt(restarting, 0)) + idt((1 - restarting) * kvco * (V(vctrl) - v0), 0);

        // modulus set by p
        word = `STEP(sharpbit / vdd * (V(p3) - vdd / 2)) * 8 + `STEP(sharpbit / vdd * (V(p2) - vdd / 2)) * 4
             + `STEP(sharpbit / vdd * (V(p1) - vdd / 2)) * 2 + `STEP(sharpbit / vdd * (V(p0) - vdd / 2));
        next = 16 + word;

        // registers
        starte = `BIT(ae0) + 2 * `BIT(ae1) + 4 * `BIT(ae2) + 8 * `BIT(ae3) + 16 * `BIT(ae4) + 32 * `BIT(ae5);
        moduluse = `BIT(me0) + 2 * `BIT(me1) + 4 * `BIT(me2) + 8 * `BIT(me3) + 16 * `BIT(me4) + 32 * `BIT(me5);
        startodd = `BIT(ao0) + 2 * `BIT(ao1) + 4 * `BIT(ao2) + 8 * `BIT(ao3) + 16 * `BIT(ao4) + 32 * `BIT(ao5);
        moduluso = `BIT(mo0) + 2 * `BIT(mo1) + 4 * `BIT(mo2) + 8 * `BIT(mo3) + 16 * `BIT(mo4) + 32 * `BIT(mo5);

        // VCO cycles since each register's cycle start
        te = `WRAP(theta - starte);
        to = `WRAP(theta - startodd);

        // load windows
        // One register is loaded in the middle of the other's cycle, from
        // p and from the other's start and modulus. While a register loads,
        // its own count passes through any value, so everything it drives is
        // gated by the other's window.
        windowe = `STEP(sharpwindow * (te - opening)) * `STEP(sharpwindow * (closing - te));
        windowo = `STEP(sharpwindow * (to - opening)) * `STEP(sharpwindow * (closing - to));
        opene = windowo * (1 - windowe);
        openo = windowe * (1 - windowo);
        livee = 1 - windowo;
        liveo = 1 - windowe;

        sumodd = startodd + moduluso;
        sumodd = sumodd - 64 * floor(sumodd / 64);
        sumeven = starte + moduluse;
        sumeven = sumeven - 64 * floor(sumeven / 64);

        `LOAD(ae0, opene, `DIGIT(sumodd, 0), `DIGIT(latency + phase0, 0))
        `LOAD(ae1, opene, `DIGIT(sumodd, 1), `DIGIT(latency + phase0, 1))
        `LOAD(ae2, opene, `DIGIT(sumodd, 2), `DIGIT(latency + phase0, 2))
        `LOAD(ae3, opene, `DIGIT(sumodd, 3), `DIGIT(latency + phase0, 3))
        `LOAD(ae4, opene, `DIGIT(sumodd, 4), `DIGIT(latency + phase0, 4))
        `LOAD(ae5, opene, `DIGIT(sumodd, 5), `DIGIT(latency + phase0, 5))
        `LOAD(me0, opene, `DIGIT(next, 0), `DIGIT(next, 0))
        `LOAD(me1, opene, `DIGIT(next, 1), `DIGIT(next, 1))
        `LOAD(me2, opene, `DIGIT(next, 2), `DIGIT(next, 2))
        `LOAD(me3, opene, `DIGIT(next, 3), `DIGIT(next, 3))
        `LOAD(me4, opene, `DIGIT(next, 4), `DIGIT(next, 4))
        `LOAD(me5, opene, `DIGIT(next, 5), `DIGIT(next, 5))

        // restart holds the odd cycle that ends after latency VCO cycles
        `LOAD(ao0, openo, `DIGIT(sumeven, 0), 0)
        `LOAD(ao1, openo, `DIGIT(sumeven, 1), 0)
        `LOAD(ao2, openo, `DIGIT(sumeven, 2), 0)
        `LOAD(ao3, openo, `DIGIT(sumeven, 3), 0)
        `LOAD(ao4, openo, `DIGIT(sumeven, 4), 0)
        `LOAD(ao5, openo, `DIGIT(sumeven, 5), 0)
        `LOAD(mo0, openo, `DIGIT(next, 0), `DIGIT(latency + phase0, 0))
        `LOAD(mo1, openo, `DIGIT(next, 1), `DIGIT(latency + phase0, 1))
        `LOAD(mo2, openo, `DIGIT(next, 2), `DIGIT(latency + phase0, 2))
        `LOAD(mo3, openo, `DIGIT(next, 3), `DIGIT(latency + phase0, 3))
        `LOAD(mo4, openo, `DIGIT(next, 4), `DIGIT(latency + phase0, 4))
        `LOAD(mo5, openo, `DIGIT(next, 5), `DIGIT(latency + phase0, 5))

        // outputs
        // div is high for the first VCO cycle of a divider cycle, as in the
        // transistor chain. phase runs through zero at every divider edge, one
        // VCO cycle a cycle, so the bench reads the edges from it by linear
        // interpolation and no time point has to sit on an edge. Away from the
        // edges it rests above phasespan, because a node held at zero crosses
        // zero with the solver's rounding.
        V(div) <+ vdd * (livee * `STEP(sharpness * te) * `STEP(sharpness * (1 - te))
                       + liveo * `STEP(sharpness * to) * `STEP(sharpness * (1 - to)));
        V(modulus) <+ livee * moduluse * `STEP(sharpness * te) * `STEP(sharpness * (moduluse - te))
                    + liveo * moduluso * `STEP(sharpness * to) * `STEP(sharpness * (moduluso - to));
        neare = livee * `STEP(sharpness * (te + phasespan)) * `STEP(sharpness * (phasespan - te));
        nearo = liveo * `STEP(sharpness * (to + phasespan)) * `STEP(sharpness * (phasespan - to));
        V(phase) <+ neare * te + nearo * to + (1 - neare - nearo) * (phasespan + 1);

        // step bound across each div pulse
        // Steps of edgestep VCO cycles run from edgelead before the rise to
        // edgelead after the fall, so the detector never misses a pulse, and
        // the approach lands on the first of them without a short step.
        ahead = 64;
        if (windowo == 0)
            ahead = ahead_of(te, edgestep, edgelead);
        if (windowe == 0)
            ahead = min(ahead, ahead_of(to, edgestep, edgelead));
        $bound_step(min(maxstep, ahead / frequency));
        if (V(restart) > 0.02 * vdd && V(restart) < 0.98 * vdd)
            $bound_step(100 * steprelease);
        if (V(restart) > 0.44 * vdd && V(restart) < 0.56 * vdd)
            $bound_step(steprelease);
    end
endmodule

// reference clock with tanh edges and no breakpoints
module reference(out);
    output out;
    electrical out;

    parameter real period = 10e-9;
    parameter real delay = 10e-9;
    parameter real trise = 200e-12;
    parameter real vdd = 1.8;
    parameter real steps = 8;
    parameter real maxstep = 1e-9;

    real sharp, phase, place, ahead;

    analog begin
        // 2.197 is 2 atanh(0.8), the span of tanh between 10% and 90%
        sharp = 2.197 / (0.8 * trise);

        // time from the middle of the nearest rising edge, held low before the first
        phase = max($abstime, delay - period / 4) - delay;
        place = phase - period * floor(phase / period + 0.25);
        V(out) <+ 0.25 * vdd * (1 + tanh(sharp * place)) * (1 + tanh(sharp * (period / 2 - place)));

        // Steps across the rising edge are held to trise / steps, so that the
        // detector sees it as it would a pulse source's. The falling edge is
        // taken in half as many steps.
        if (place < -trise)
            ahead = -trise - place;
        else if (place < trise)
            ahead = trise / steps;
        else if (place < period / 2 - trise)
            ahead = period / 2 - trise - place;
        else if (place < period / 2 + trise)
            ahead = 2 * trise / steps;
        else
            ahead = period - trise - place;
        $bound_step(min(maxstep, max(ahead, trise / steps)));
    end
endmodule
