v {xschem version={{ version }} file_version=1.2}
G {}
K {}
V {}
S {}
E {}
{% for text in texts -%}
T { {{- text.body }}} {{ text.x }} {{ text.y }} 0 0 {{ text.size }} {{ text.size }} {}
{% endfor -%}
{% for wire in wires -%}
N {{ wire.x1 }} {{ wire.y1 }} {{ wire.x2 }} {{ wire.y2 }} {lab={{ wire.net }}}
{% endfor -%}
{% for item in instances -%}
C { {{- item.symbol }}} {{ item.x }} {{ item.y }} 0 {{ item.flip }} { {{- item.attributes | join(" ") }}}
{% endfor -%}
