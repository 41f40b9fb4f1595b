* bulty clock-gating lab: designs/{{ design }}.v at transistor level ({{ corner }})
*   en -> en_ff.D;  en_ff.Q -en_q-> icg.GATE;  clk -> en_ff.CLK, icg.CLK
*   icg.GCLK -gclk-> ff1.CLK, ff2.CLK;  d -> ff1.D;  ff1.Q -n1-> ff2.D;  ff2.Q -> q
*   icg is {{ icg }}{% if held %}; its test pin on {{ held | join(", ") }}, held at 0 V{% endif %}

* The same clock, input transitions and loads as sta/gated_lab.tcl: every
* source is a linear ramp whose 20-80 % time is the STA transition (full ramp =
* transition / 0.6), crossing the input threshold at the STA edge time plus t0.
* The flops' SCD and SCE are tied to ground, as the netlist ties them low. gclk
* is loaded by ff1's and ff2's own CLK transistor gates plus the set_load, en_q
* by icg's GATE gates plus its set_load, n1 by ff2's D gates plus its set_load.
* en is high for the captures at clock edges 1 to 3, so GCLK pulses at edges 2
* to 4 and is held low at edges 1 and 5; d is captured by ff1 low at edge 2,
* high at edge 3, low at edge 4.
{% if models %}
* the kit's models ({{ model_corner }}), trimmed to the devices these subckts use
.include "{{ models }}"
{% else %}
.lib "{{ model_lib }}" {{ model_corner }}
{% endif %}
.temp {{ temp }}
.options trtol=1 reltol=1e-5

{% for s in subckts %}
{{ s }}

{% endfor %}
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0
Vclk clk 0 PWL({{ clk }})
Ven  en  0 PWL({{ en }})
Vd   d   0 PWL({{ d }})
{% for n in held %}
V{{ n }}  {{ n }}  0 0
{% endfor %}

Xen_ff {{ inst.en_ff }} {{ ff }}
Xicg   {{ inst.icg }} {{ icg }}
Xff1   {{ inst.ff1 }} {{ ff }}
Xff2   {{ inst.ff2 }} {{ ff }}
Cen_q en_q 0 {{ "%.6e" | format(load_en) }}
Cgclk gclk 0 {{ "%.6e" | format(load_gclk) }}
Cn1   n1   0 {{ "%.6e" | format(load_n1) }}
Cq    q    0 {{ "%.6e" | format(load_q) }}

.control
set num_threads=1
tran {{ "%.6e" | format(tstep) }} {{ "%.6e" | format(tstop) }} 0 {{ "%.6e" | format(tmax) }}
{% for m in measures %}
{% if m.kind == "when" %}
meas tran {{ m.name }} when v({{ m.node }})={{ m.level }} {{ m.edge }}=1 td={{ "%.6e" | format(m.at) }}
{% elif m.kind == "max" %}
meas tran {{ m.name }} max v({{ m.node }}) from={{ "%.6e" | format(m.at) }} to={{ "%.6e" | format(m.to) }}
{% else %}
meas tran {{ m.name }} find v({{ m.node }}) at={{ "%.6e" | format(m.at) }}
{% endif %}
echo "BULTY {{ m.name }} $&{{ m.name }}"
{% endfor %}
quit
.endc
.end
