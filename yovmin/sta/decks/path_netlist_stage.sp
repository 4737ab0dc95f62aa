.subckt ${name} ${ports}
* Gate ${gate_title}
${gate}
* Load pins
${loads}
* Net ${net}
${wires}
.ends
