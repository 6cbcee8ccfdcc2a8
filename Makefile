export PDK_ROOT ?= /opt/pdk

.PHONY: gmid

gmid:
	python3 -m caelith.gmid build/gmid
