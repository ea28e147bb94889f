* cutab arc transient ${cell} ${related_pin} ${direction} side ${side} at ${corner}
${models}
.temp ${temperature}

* supplies and bias
${supplies}

${subckt}

xdut ${instance_nets} ${cell}

* related pin and side inputs
${inputs}

* output loads
${loads}

* marks: sources on nodes of their own whose waveform corners set where the run must step
${marks}

.options ${options}

.control
set filetype=binary
save ${vectors}
${loop}
.endc
.end
