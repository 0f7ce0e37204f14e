* ${title}
${models}
.temp ${temp}
