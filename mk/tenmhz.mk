# The 10 mHz mode on transistors, outside CI: the whole filter at P = 10000, D = 1, tt only
#   make tenmhz   charge per window, effective duty and the mode's offset, in build/records/tenmhz

.PHONY: tenmhz

tenmhz: all
	@mkdir -p build/records
	set -o pipefail; signoff sim records/tenmhz.toml tenmhz --corner tt --samples 0 --out build/records/tenmhz 2>&1 | tee build/records/tenmhz.log
