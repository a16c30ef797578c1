# Called with -v keep=REGEX. Every kit device whose instance name does not match
# keep gets mm_ok=0, so that only the kept group draws mismatch.
/^x/ && / (sg13_lv_nmos|sg13_lv_pmos|npn13G2|rhigh|cap_cmim) / && $1 !~ keep {
	mark = match($0, /[;$]/)
	if (mark)
		$0 = substr($0, 1, mark - 1) "mm_ok=0 " substr($0, mark)
	else
		$0 = $0 " mm_ok=0"
}
{ print }
