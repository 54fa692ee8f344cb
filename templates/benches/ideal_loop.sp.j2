* ideal_loop: order {{ order }} CT loop of ideal elements, {{ "%g" | format(fs_hz / 1e6) }} MHz clock, {{ cycles }} cycles at a {{ step_ns }} ns maximum step

* clock, high for the ELD fraction of every period
* The oscillator runs early by {{ "%g" | format(delay.advance * 1e12) }} ps and every clock phase is a delayed copy of it, because
* d_osc applies no output delay and a d_dff output follows its clock by clk_delay + rise_delay.
vcontrol control 0 0
aclock control early oscillator

* Place a time point on every rising clock edge, so that the comparator input is solved there.
* The toggle flop gives the bridge one transition per period. The step after a breakpoint is
* backward Euler, so a second point follows 1 ps later to keep that step short.
ahigh high high_level
astrobe_clock early strobe_clock strobe_delay
astrobe high strobe_clock NULL NULL strobe NULL toggle
astrobe_end strobe strobe_end ramp_delay
aprobe [strobe strobe_end] [strobe_level strobe_end_level] levels

* comparator clock, retiming clock and re-sampling clock
asample early sample sample_delay
aretime_clock early retime retime_delay
aresample_clock early resample resample_delay

* input
{%- if source.kind == "tone" %}
bu u 0 v = {{ "%.9e" | format(source.amplitude) }} * sin({{ "%.15e" | format(2 * pi * source.frequency_hz) }} * time + {{ "%.15e" | format(source.phase) }})
{%- elif source.kind == "ramp" %}
bu u 0 v = exp({{ "%.15e" | format(log10 / 20) }} * ({{ "%.9e" | format(source.start_dbfs) }} + {{ "%.15e" | format(source.slope_db_per_s) }} * max(time - {{ "%.15e" | format(source.hold_s) }}, 0))) * sin({{ "%.15e" | format(2 * pi * source.frequency_hz) }} * time + {{ "%.15e" | format(source.phase) }})
{%- else %}
vu u 0 0
{%- endif %}

* integrators, {{ "%g" | format(fs_hz) }} per second per unit coefficient on 1 pF
{%- for index in range(order) %}
bx{{ index + 1 }} 0 x{{ index + 1 }} i = {{ "%.12e" | format(fs_hz * 1e-12) }} * ({{ currents[index] }})
cx{{ index + 1 }} x{{ index + 1 }} 0 1p
{%- endfor %}

* comparator on the rising edge
{%- if drive == "loop" %}
bq q 0 v = {{ comparator }}
aq [q] [decision] comparator_bridge
{%- else %}
vbit bit 0 pwl({{ drive }})
aq [bit] [decision] bit_bridge
{%- endif %}
acomparator decision sample NULL NULL y NULL flop

* retime on the falling edge and re-sample on the next rising edge
aretime y retime NULL NULL r NULL flop
aresample r resample NULL NULL s NULL flop

* NRZ DAC and held bit for the k0 path
adac [r s] [dac held] levels

* The backward Euler step after each DAC edge takes the whole 1 ps ramp at its final level when
* it ends on the end of the ramp, which the bridge does not ensure. A copy of each bit delayed by
* the ramp time places that time point, so every edge integrates as a step at the start of its
* ramp, and the flops are timed for that.
adac_end r r_end ramp_delay
aheld_end s s_end ramp_delay
aend [r_end s_end] [dac_end held_end] levels

.model oscillator d_osc(cntl_array=[-1 1] freq_array=[{{ "%.12g" | format(fs_hz) }} {{ "%.12g" | format(fs_hz) }}] duty_cycle={{ "%.12g" | format(eld) }} init_phase={{ "%.12g" | format(delay.phase_deg) }})
.model high_level d_pullup(load=0)
.model toggle d_tff(clk_delay={{ "%g" | format(delay.edge) }} set_delay={{ "%g" | format(delay.edge) }} reset_delay={{ "%g" | format(delay.edge) }} ic=0 rise_delay={{ "%g" | format(delay.edge) }} fall_delay={{ "%g" | format(delay.edge) }})
.model strobe_delay d_buffer(rise_delay={{ "%g" | format(delay.strobe) }} fall_delay={{ "%g" | format(delay.strobe) }})
.model sample_delay d_buffer(rise_delay={{ "%g" | format(delay.sample) }} fall_delay={{ "%g" | format(delay.sample) }})
.model retime_delay d_inverter(rise_delay={{ "%g" | format(delay.retime) }} fall_delay={{ "%g" | format(delay.retime) }})
.model resample_delay d_buffer(rise_delay={{ "%g" | format(delay.resample) }} fall_delay={{ "%g" | format(delay.resample) }})
.model ramp_delay d_buffer(rise_delay={{ "%g" | format(delay.edge) }} fall_delay={{ "%g" | format(delay.edge) }})
.model bit_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={{ "%g" | format(delay.edge) }} fall_delay={{ "%g" | format(delay.edge) }})
.model comparator_bridge adc_bridge(in_low=0 in_high=0 rise_delay={{ "%g" | format(delay.edge) }} fall_delay={{ "%g" | format(delay.edge) }})
.model flop d_dff(clk_delay={{ "%g" | format(delay.edge) }} set_delay={{ "%g" | format(delay.edge) }} reset_delay={{ "%g" | format(delay.edge) }} ic={{ initial }} rise_delay={{ "%g" | format(delay.edge) }} fall_delay={{ "%g" | format(delay.edge) }})
.model levels dac_bridge(out_low={{ "%g" | format(levels[0]) }} out_high={{ "%g" | format(levels[1]) }} out_undef=0 t_rise={{ "%g" | format(delay.edge) }} t_fall={{ "%g" | format(delay.edge) }})

{%- if solver %}
* solver settings of the transient
.option {{ solver }}
{% endif %}
.control
save {{ saved | join(" ") }}
tran {{ step_ns }}n {{ "%.12e" | format(cycles / fs_hz) }} 0 {{ step_ns }}n uic
set filetype=binary
write {{ record }} {{ saved | join(" ") }}
let points = length(time)
print points
.endc
.end
