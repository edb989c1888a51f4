{% import "macros.j2" as draw -%}
{{ draw.iopin("VSENSE", 0) }}
{{ draw.opin("FB", 1) }}
{{ draw.iopin("VSS", 2) }}
{% set leg = design.divider -%}
{% for index in range(leg.units) -%}
{% set top = "VSENSE" if index == 0 else "rt" ~ index -%}
{% set bottom = "FB" if index == leg.units - 1 else "rt" ~ (index + 1) -%}
{{ draw.rppd("RTOP" ~ (index + 1), x=index, y=0, w=leg.unit_w_um, l=leg.unit_l_um, plus=top, minus=bottom) }}
{% endfor -%}
{% for index in range(leg.units) -%}
{% set top = "FB" if index == 0 else "rb" ~ index -%}
{% set bottom = "VSS" if index == leg.units - 1 else "rb" ~ (index + 1) -%}
{{ draw.rppd("RBOTTOM" ~ (index + 1), x=index, y=1, w=leg.unit_w_um, l=leg.unit_l_um, plus=top, minus=bottom) }}
{% endfor -%}
{{ draw.cap_cmim("CFEEDFORWARD", x=0, y=2, w=leg.feedforward_side_um, l=leg.feedforward_side_um, plus="VSENSE", minus="FB") }}
