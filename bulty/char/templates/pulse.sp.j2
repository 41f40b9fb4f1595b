{% extends "cell.sp.j2" %}
{% from "search.sp.j2" import search %}
{#
  min_pulse_width: bisection, inside ngspice, of the width x of one full-swing
  pulse of the enable pin, measured between its input-threshold crossings.

  The enable starts at its open level with D at the old value (Q = old), the
  latch closes (ramp c0 -> c1), D moves to the new value while it is shut
  (d0 -> d1), then the pulse: a ramp to the open level (p0 -> p1), a flat
  part, a ramp back (p2 -> p3). The flat part is x - wmin (+ 1 fs, so that no
  two corners share a time): at x = wmin the pulse is a triangle that just
  touches the rail, the narrowest full-swing pulse there is. Pass: Q, read
  `after` the pulse has ended, holds the new value.
#}
{% macro run_at_x(b, first) %}
let p2 = {{ '%.6e' % b.p1 }} + x - {{ '%.6e' % b.wmin }} + 1e-15
let p3 = p2 + {{ '%.6e' % b.r2 }}
let tc = p3 + {{ '%.6e' % b.after }}
let ts = tc + 5e-11
alter @V{{ b.data }}[pwl] = [ 0 {{ b.d_old }} {{ '%.6e' % b.d0 }} {{ b.d_old }} {{ '%.6e' % b.d1 }} {{ b.d_new }} ]
alter @V{{ b.gate }}[pwl] = [ 0 {{ b.v_open }} {{ '%.6e' % b.c0 }} {{ b.v_open }} {{ '%.6e' % b.c1 }} {{ b.v_shut }} {{ '%.6e' % b.p0 }} {{ b.v_shut }} {{ '%.6e' % b.p1 }} {{ b.v_open }} $&p2 {{ b.v_open }} $&p3 {{ b.v_shut }} ]
tran {{ step }} $&ts 0 {{ step }}
let ok = 0
meas tran qend find v({{ b.out }}) at=$&tc
if qend {{ b.end_op }} {{ '%.6e' % b.end_level }}
let ok = 1
end
{% endmacro %}
{% block body %}
{% for b in bisections %}
{% call(first) search(b) %}{{ run_at_x(b, first) }}{% endcall %}
{% endfor %}
{% endblock %}
