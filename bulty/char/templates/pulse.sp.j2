{% extends "cell.sp.j2" %}
{% from "search.sp.j2" import search %}
{#
  min_pulse_width: bisection, inside ngspice, of the width x of one full-swing
  pulse of the enable (latch) or clock (flop) pin, measured between its
  input-threshold crossings.

  The pin's waveform first sets Q to the old value (`pre`: a latch opens with
  D old and shuts; a flop captures D old on a clock edge and, for a pulse
  that starts at the other level, comes back), D moves to the new value while
  the storage holds (d0 -> d1), then the pulse: a ramp to the pulse level
  (p0 -> p1), a flat part, a ramp back (p2 -> p3). The flat part is x - wmin (+ 1 fs, so that no
  two corners share a time): at x = wmin the pulse is a triangle that just
  touches the rail, the narrowest full-swing pulse there is. Pass: Q, read
  `after` the pulse has ended, holds the new value; or, where `peak_op` is
  set (a clock gate's high pulse, after which GCLK is low whatever it
  holds), GCLK's peak from the pulse's start passes `peak_op peak_level`.
#}
{% macro run_at_x(b, first) %}
let p2 = {{ '%.6e' % b.p1 }} + x - {{ '%.6e' % b.wmin }} + 1e-15
let p3 = p2 + {{ '%.6e' % b.r2 }}
let tc = p3 + {{ '%.6e' % b.after }}
let ts = tc + 5e-11
alter @V{{ b.data }}[pwl] = [ 0 {{ b.d_old }} {{ '%.6e' % b.d0 }} {{ b.d_old }} {{ '%.6e' % b.d1 }} {{ b.d_new }} ]
alter @V{{ b.gate }}[pwl] = [ {{ b.pre }} {{ '%.6e' % b.p0 }} {{ b.v_base }} {{ '%.6e' % b.p1 }} {{ b.v_top }} $&p2 {{ b.v_top }} $&p3 {{ b.v_base }} ]
tran {{ step }} $&ts 0 {{ step }}
let ok = 0
{% if b.peak_op %}
meas tran qpeak max v({{ b.out }}) from={{ '%.6e' % b.p0 }} to=$&tc
if qpeak {{ b.peak_op }} {{ '%.6e' % b.peak_level }}
let ok = 1
end
{% else %}
meas tran qend find v({{ b.out }}) at=$&tc
if qend {{ b.end_op }} {{ '%.6e' % b.end_level }}
let ok = 1
end
{% endif %}
{% endmacro %}
{% block body %}
let coff = 0
{% for b in bisections %}
{% call(first) search(b) %}{{ run_at_x(b, first) }}{% endcall %}
{% endfor %}
{% endblock %}
