{% extends "cell.sp.j2" %}
{% from "search.sp.j2" import search %}
{#
  Bisection, inside ngspice, of one time offset x (setup or hold) between the
  constrained pin's edge and the related pin's edge. The constrained pin's
  ramp starts at t0 = base - sign*x, so larger x is safer. Each run first
  shuts the latch on the old value and opens it again (`g_pre`: GATE's points),
  then its measured ramps are shifted in time so that the first starts at
  `lead`, and Q is read `after` its last ramp ends: no idle nanoseconds are
  simulated.

  The search (reference run at the safe offset, guesses, halving to 1 ps) is
  search.sp.j2's; the run at the safe offset gives the setup's reference
  D->Q delay.
  criterion "pass_fail": Q ends on the captured (setup) or held (hold) side.
  criterion "pushout":  setup: also D->Q delay <= (1 + pct) * delay at x = hi;
                        hold:  also Q never leaves its held rail by more than pct*VDD.
#}
{% macro run_at_x(b, first) %}
let t0 = {{ '%.6e' % b.base }} - ({{ b.sign }}) * x
let sh = t0 - {{ '%.6e' % b.lead }}
if {{ '%.6e' % b.g_start }} - {{ '%.6e' % b.lead }} < sh
let sh = {{ '%.6e' % b.g_start }} - {{ '%.6e' % b.lead }}
end
let t0 = t0 - sh
let t1 = t0 + {{ '%.6e' % b.ramp }}
let tgs = {{ '%.6e' % b.g_start }} - sh
let tge = {{ '%.6e' % b.g_end }} - sh
let tc = t1
if tge > tc
let tc = tge
end
let tc = tc + {{ '%.6e' % b.after }}
let ts = tc + 5e-11
alter @V{{ b.pin }}[pwl] = [ 0 {{ b.v0 }} $&t0 {{ b.v0 }} $&t1 {{ b.v1 }} ]
alter @V{{ b.gate }}[pwl] = [ 0 {{ b.g_v0 }} {{ b.g_pre }} $&tgs {{ b.g_v0 }} $&tge {{ b.g_v1 }} ]
tran {{ step }} $&ts 0 {{ step }}
let ok = 0
meas tran qend find v({{ b.out }}) at=$&tc
if qend {{ b.end_op }} {{ '%.6e' % b.end_level }}
let ok = 1
end
let okpf = ok
{% if b.criterion == 'pushout' and b.kind == 'setup' %}
if ok eq 1
* D->Q: from D's threshold to Q's LAST crossing of its threshold (near the boundary Q may
* cross, turn back and cross again: the output has settled only at the last crossing)
meas tran td when v({{ b.pin }})={{ '%.6e' % b.in_th }} {{ b.in_dir }}=1
meas tran tq when v({{ b.out }})={{ '%.6e' % b.out_th }} {{ b.out_dir }}=last
let dq = tq - td
{% if first %}
let dref = dq
{% endif %}
if dq > {{ 1 + b.pct }} * dref
let ok = 0
end
end
{% elif b.criterion == 'pushout' and b.kind == 'hold' %}
meas tran qext {{ b.ext }} v({{ b.out }}) from=0 to=$&tc
if qext {{ b.ext_bad_op }} {{ '%.6e' % b.ext_level }}
let ok = 0
end
{% endif %}
{% endmacro %}
{% block body %}
let coff = 0
{% for b in bisections %}
{% call(first) search(b) %}{{ run_at_x(b, first) }}{% endcall %}
{% endfor %}
{% endblock %}
