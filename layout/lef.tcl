gds readonly true
gds read build/gds/tsense.gds
load tsense
select top cell
port makeall
lef write build/lef/tsense.lef -hide
quit -noprompt
