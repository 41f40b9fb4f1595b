{% extends "cell.sp.j2" %}
{% from "search.sp.j2" import search %}
{#
  Bisection, inside ngspice, of one time offset x (setup or hold) between a
  flip-flop's data pin and its capturing clock edge. The clock makes a
  capture pulse (Q takes the value the pin's level then gives), comes back,
  then makes the measured edge (at t_edge); for hold the pin first moves to
  its old level, well before the edge (the fixed `prefix` of its waveform).
  The pin's measured ramp starts at t0 = base - sign*x, so larger x is
  safer. Q is read `after` the later of the pin's ramp and the clock's.

  The search (reference run at the safe offset, guesses, halving to 1 ps) is
  search.sp.j2's; the run at the safe offset gives the reference CLK->Q.
  criterion "pass_fail": Q ends on the captured value.
  criterion "pushout":  also CLK->Q (the clock's threshold crossing to Q's
                        last output-threshold crossing) <= (1 + pct) * its
                        value at the safe offset.
  A clock gate whose latch holds 0 through the measured edge (`quiet`) has no
  output edge: GCLK must stay low from the start of the measured clock ramp.
  criterion "pass_fail": GCLK never reaches half VDD (no pulse at all);
  criterion "pushout":  the glitch rule: GCLK never reaches pct * VDD.
#}
{% macro run_at_x(b, first) %}
let t0 = {{ '%.6e' % b.base }} - ({{ b.sign }}) * x
let t1 = t0 + {{ '%.6e' % b.ramp }}
let tc = t1
if {{ '%.6e' % b.g_end }} > tc
let tc = {{ '%.6e' % b.g_end }}
end
let tc = tc + {{ '%.6e' % b.after }}
let ts = tc + 5e-11
alter @V{{ b.pin }}[pwl] = [ {{ b.prefix }} $&t0 {{ b.v0 }} $&t1 {{ b.v1 }} ]
alter @V{{ b.clock }}[pwl] = [ {{ b.clock_pwl }} ]
tran {{ step }} $&ts 0 {{ step }}
let ok = 0
{% if b.quiet %}
meas tran qpeak max v({{ b.out }}) from={{ '%.6e' % b.quiet_from }} to=$&tc
if qpeak < {{ '%.6e' % b.end_level }}
let ok = 1
end
let okpf = ok
{% if b.criterion == 'pushout' %}
if qpeak > {{ '%.6e' % b.glitch_level }}
let ok = 0
end
{% endif %}
{% else %}
meas tran qend find v({{ b.out }}) at=$&tc
if qend {{ b.end_op }} {{ '%.6e' % b.end_level }}
let ok = 1
end
let okpf = ok
{% endif %}
{% if b.criterion == 'pushout' and not b.quiet %}
if ok eq 1
meas tran tq when v({{ b.out }})={{ '%.6e' % b.out_th }} {{ b.out_dir }}=last
let dq = tq - {{ '%.6e' % b.t_edge }}
{% if first %}
let dref = dq
{% endif %}
if dq > {{ 1 + b.pct }} * dref
let ok = 0
end
end
{% endif %}
{% endmacro %}
{% block body %}
let coff = 0
{% for b in bisections %}
{% call(first) search(b) %}{{ run_at_x(b, first) }}{% endcall %}
{% endfor %}
{% endblock %}
