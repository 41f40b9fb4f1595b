* bulty borrow lab: designs/borrow_pipe.v at transistor level ({{ corner }})
*   d -> L1 (phi1) -n1-> L2 (phi2) -n2-> L3 (phi1) -> q
* The same clocks, input transitions and loads as sta/borrow_lab.tcl:
* every source is a linear ramp whose 20-80 % time is the STA transition
* (full ramp = transition / 0.6), centred on the STA edge time plus t0.
.lib "{{ model_lib }}" {{ model_corner }}
.temp {{ temp }}
.options trtol=1 reltol=1e-5

{{ subckt }}
VPWR vpwr 0 {{ vdd }}
VGND vgnd 0 0
Vphi1 phi1 0 PWL({{ phi1 }})
Vphi2 phi2 0 PWL({{ phi2 }})
Vd    d    0 PWL({{ d }})

XL1 {{ inst.L1 }} {{ cell }}
XL2 {{ inst.L2 }} {{ cell }}
XL3 {{ inst.L3 }} {{ cell }}
Cn1 n1 0 {{ load_n1 }}p
Cq  q  0 {{ load_q }}p

.control
set num_threads=1
tran {{ tstep }}n {{ tstop }}n 0 {{ tmax }}n
{% for key, node, edge, after in measures %}
meas tran {{ key }} when v({{ node }})={{ vdd / 2 }} {{ edge }}=1 td={{ after }}n
echo "BULTY {{ key }} $&{{ key }}"
{% endfor %}
quit
.endc
.end
