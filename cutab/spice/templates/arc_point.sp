alter @${source}[pwl] = [ ${pwl} ]
${alter_loads}
${alter_marks}
tran ${step} ${stop} 0 ${max_step}
write ${raw} ${vectors}
destroy all
