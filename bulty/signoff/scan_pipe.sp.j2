* bulty flip-flop lab: designs/scan_pipe.v at transistor level ({{ corner }}, se = {{ sce }})
*   d -> ff1.D, si -> ff1.SCD;  ff1.Q -n1-> ff2.D and ff2.SCD;  ff2.Q -> q
* The same clock, input transitions and loads as sta/ffpath_lab.tcl: every
* source is a linear ramp whose 20-80 % time is the STA transition (full ramp =
* transition / 0.6), crossing 50 % at the STA edge time plus t0; se is held at
* the level of the STA run's set_case_analysis. n1 is loaded by ff2's own D and
* SCD transistor gates plus the set_load.
.lib "{{ model_lib }}" {{ model_corner }}
.temp {{ temp }}
.options trtol=1 reltol=1e-5

{{ subckt }}
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0
Vclk clk 0 PWL({{ clk }})
Vd   d   0 PWL({{ d }})
Vsi  si  0 PWL({{ si }})
Vse  se  0 {{ se }}

Xff1 {{ inst.ff1 }} {{ cell }}
Xff2 {{ inst.ff2 }} {{ cell }}
Cn1 n1 0 {{ "%.6e" | format(load_n1) }}
Cq  q  0 {{ "%.6e" | format(load_q) }}

.control
set num_threads=1
tran {{ "%.6e" | format(tstep) }} {{ "%.6e" | format(tstop) }} 0 {{ "%.6e" | format(tmax) }}
{% for m in measures %}
{% if m.kind == "when" %}
meas tran {{ m.name }} when v({{ m.node }})={{ m.level }} {{ m.edge }}=1 td={{ "%.6e" | format(m.at) }}
{% else %}
meas tran {{ m.name }} find v({{ m.node }}) at={{ "%.6e" | format(m.at) }}
{% endif %}
echo "BULTY {{ m.name }} $&{{ m.name }}"
{% endfor %}
quit
.endc
.end
