.subckt {{ name }} {{ ports | join(" ") }}
{% if kind == "substrate" %}
XQ1 C B E VSS npn13G2 Nx=1
{% else %}
XM1 D G S VDD sg13_lv_pmos w=1u l=0.5u ng=1
{% endif %}
.ends {{ name }}
