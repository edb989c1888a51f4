{#- Grid macros for kit devices, ports and our own cells. -#}

{%- set PITCH_X = 240 -%}
{%- set PITCH_Y = 160 -%}

{#- Pin offsets from the kit symbols in sg13g2_pr, in xschem units. -#}
{%- set MOS_PINS = {
  "nmos": {"d": [20, -30], "g": [-20, 0], "s": [20, 30], "b": [20, 0]},
  "pmos": {"d": [20, 30], "g": [-20, 0], "s": [20, -30], "b": [20, 0]},
} -%}
{%- macro wire(x1, y1, x2, y2, net) -%}
N {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }} {lab={{ net }}}
{% endmacro -%}

{%- macro label(name, x, y, net, flip=0) -%}
C {lab_pin.sym} {{ x }} {{ y }} 0 {{ flip }} {name={{ name }} sig_type=std_logic lab={{ net }}}
{% endmacro -%}

{#- A pin stub: a 20-unit wire from the pin outward, ending in a net label. -#}
{%- macro stub(owner, pin, x, y, dx, dy, net) -%}
{%- set x2 = x + 20 * dx -%}
{%- set y2 = y + 20 * dy -%}
{{ wire(x, y, x2, y2, net) }}{{ label("l_" ~ owner ~ "_" ~ pin, x2, y2, net, 1 if dx > 0 or dy != 0 else 0) }}
{%- endmacro -%}

{%- macro mos(name, model, x, y, w, l, d, g, s, b, ng=1, m=1) -%}
{%- set kind = "pmos" if model.endswith("pmos") else "nmos" -%}
{%- set ox = x * PITCH_X -%}
{%- set oy = y * PITCH_Y -%}
{%- set nets = {"d": d, "g": g, "s": s, "b": b} -%}
C {sg13g2_pr/{{ model }}.sym} {{ ox }} {{ oy }} 0 0 {name={{ name }} l={{ microns(l) }} w={{ microns(w) }} ng={{ ng }} m={{ m }} model={{ model }} spiceprefix=X}
{% for pin in ["d", "g", "s", "b"] -%}
{%- set offset = MOS_PINS[kind][pin] -%}
{%- set dx = {"g": -1, "b": 1}.get(pin, 0) -%}
{%- set dy = 0 if dx else (1 if offset[1] > 0 else -1) -%}
{{ stub(name, pin, ox + offset[0], oy + offset[1], dx, dy, nets[pin]) }}
{% endfor -%}
{%- endmacro -%}

{%- macro two_terminal(name, symbol, x, y, params, plus, minus) -%}
{%- set ox = x * PITCH_X -%}
{%- set oy = y * PITCH_Y -%}
C {sg13g2_pr/{{ symbol }}.sym} {{ ox }} {{ oy }} 0 0 {name={{ name }} {{ params }}}
{{ stub(name, "p", ox, oy - 30, 0, -1, plus) }}
{{ stub(name, "m", ox, oy + 30, 0, 1, minus) }}
{% endmacro -%}

{#- rppd: w and l in um, b bends; the third terminal is the body, VSS unless given. -#}
{%- macro rppd(name, x, y, w, l, plus, minus, b=0, m=1, body="VSS") -%}
{{ two_terminal(name, "rppd", x, y, "w=" ~ metres(w) ~ " l=" ~ metres(l) ~ " model=rppd body=" ~ body ~ " spiceprefix=X b=" ~ b ~ " m=" ~ m, plus, minus) }}
{%- endmacro -%}

{#- cap_cmim: w and l in um; plus is pin c0, minus is pin c1. -#}
{%- macro cap_cmim(name, x, y, w, l, plus, minus, m=1) -%}
{{ two_terminal(name, "cap_cmim", x, y, "model=cap_cmim w=" ~ metres(w) ~ " l=" ~ metres(l) ~ " m=" ~ m ~ " spiceprefix=X", plus, minus) }}
{%- endmacro -%}

{#- Ports stand in a column at the left edge, one per row of 20 units. -#}
{%- macro port(kind, net, row) -%}
C {{ "{" }}{{ kind }}.sym} {{ -2 * PITCH_X }} {{ row * 20 }} 0 0 {name=port_{{ net }} lab={{ net }}}
{% endmacro -%}

{%- macro ipin(net, row) -%}{{ port("ipin", net, row) }}{%- endmacro -%}
{%- macro opin(net, row) -%}{{ port("opin", net, row) }}{%- endmacro -%}
{%- macro iopin(net, row) -%}{{ port("iopin", net, row) }}{%- endmacro -%}

{#- An instance of one of our own cells; nets maps each port of its symbol to a net. -#}
{%- macro subcell(name, cell, x, y, nets) -%}
{%- set ox = x * PITCH_X -%}
{%- set oy = y * PITCH_Y -%}
C {{ "{" }}{{ cell }}.sym} {{ ox }} {{ oy }} 0 0 {name={{ name }}}
{% for pin in symbol_pins(cell, nets) -%}
{{ stub(name, pin.name, ox + pin.x, oy + pin.y, pin.dx, 0, nets[pin.name]) }}
{% endfor -%}
{%- endmacro -%}
