{# fingers of at most 10 um: the kit's PMOS model loses current per width on wider single fingers #}
{% macro fingers(w) -%}
{{ [(w / 10) | round(0, "ceil") | int, 1] | max }}
{%- endmacro %}

{% macro nmos(name, d, g, s, w, l) -%}
{{ name }} {{ d }} {{ g }} {{ s }} 0 sg13_lv_nmos w={{ w }}u l={{ l }}u ng={{ fingers(w) }}
{%- endmacro %}

{% macro pmos(name, d, g, s, w, l) -%}
{{ name }} {{ d }} {{ g }} {{ s }} vdd sg13_lv_pmos w={{ w }}u l={{ l }}u ng={{ fingers(w) }}
{%- endmacro %}

{% macro sinks(size, detector_base="vref", reference_base="vref") %}
* emitter sinks, mirrored from one finger fed by an ideal bias current
Ibsink vdd nsink {{ size.ib / size.sink_ng }}
{{ nmos("XMSB", "nsink", "nsink", 0, size.sink_w / size.sink_ng, size.sink_l) }}
XQ1D cd {{ detector_base }} in 0 npn13G2 Nx={{ size.nx }}
Vsink in sinkd 0
XMSD sinkd nsink 0 0 sg13_lv_nmos w={{ size.sink_w }}u l={{ size.sink_l }}u ng={{ size.sink_ng }}
XQ1R cr {{ reference_base }} iref 0 npn13G2 Nx={{ size.nx }}
XMSR iref nsink 0 0 sg13_lv_nmos w={{ size.sink_w }}u l={{ size.sink_l }}u ng={{ size.sink_ng }}
{% endmacro %}

{% macro decision(size, plus="cd", minus="cr") %}
* decision stage: NMOS pair into PMOS diode loads with a cross-coupled PMOS pair; op rises as {{ plus }} falls
Ibtail vdd ntail {{ size.tail / 4 }}
{{ nmos("XMTB", "ntail", "ntail", 0, size.tail_w / 4, size.tail_l) }}
{{ nmos("XMT", "tail", "ntail", 0, size.tail_w, size.tail_l) }}
{{ nmos("XM1", "op", plus, "tail", size.pair_w, size.pair_l) }}
{{ nmos("XM2", "om", minus, "tail", size.pair_w, size.pair_l) }}
{{ pmos("XM3", "op", "op", "vdd", size.diode_w, size.load_l_p) }}
{{ pmos("XM6", "om", "om", "vdd", size.diode_w, size.load_l_p) }}
{{ pmos("XM4", "op", "om", "vdd", size.cross_w, size.load_l_p) }}
{{ pmos("XM5", "om", "op", "vdd", size.cross_w, size.load_l_p) }}
{% endmacro %}

{% macro nbias(name, node, current, w, l) -%}
Ib{{ name }} vdd {{ node }} {{ current }}
{{ nmos("XMB" ~ name, node, node, 0, w, l) }}
{%- endmacro %}

{% macro pbias(name, node, current, w, l) -%}
Ib{{ name }} {{ node }} 0 {{ current }}
{{ pmos("XMB" ~ name, node, node, "vdd", w, l) }}
{%- endmacro %}

{% macro mirror_load(size) %}
* PMOS mirror copying the reference collector's current into the detector collector
{{ pmos("XMPR", "cr", "pg", "vdd", size.mirror_w, size.mirror_l) }}
{{ pmos("XMPD", "cd", "pg", "vdd", size.mirror_w, size.mirror_l) }}
* NMOS follower from the reference collector drives the mirror gate, so that collector sits near VDD
{{ nmos("XMFN", "vdd", "cr", "pg", size.follow_w, size.follow_l) }}
{{ nbias("follow", "nfollow", size.follow_i, 2, 1) }}
{{ nmos("XMFS", "pg", "nfollow", 0, 2, 1) }}
{% endmacro %}

{% macro clamp(size) %}
* clamp: a skewed NMOS pair pulls the clamp gate down once cd falls about nVT ln(k) below cr
{{ nmos("XMCD", "vdd", "cd", "ctail", size.sense_w * size.sense_k, size.sense_l) }}
{{ nmos("XMCR", "ck", "cr", "ctail", size.sense_w, size.sense_l) }}
{{ nbias("sense", "nsense", size.sense_i / 4, 2, 1) }}
{{ nmos("XMCT", "ctail", "nsense", 0, 8, 1) }}
{{ pbias("pull", "npull", size.sense_i / 8, 1, 1) }}
{{ pmos("XMCK", "ck", "npull", "vdd", 4, 1) }}
{{ pmos("XMCL", "cd", "ck", "vdd", size.clamp_w, size.clamp_l) }}
{% endmacro %}
