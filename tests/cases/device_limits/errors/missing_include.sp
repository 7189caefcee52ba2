Missing include file
.include nofile.spice
.end
