# alolin model records

RECORDS_CODE_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_rchigh_cold
RECORDS_POWER_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_rchigh_cold
RECORDS_TEMP_CORNERS ?= tt,ss_cold,ff_cold
RECORDS_CORES ?= 3
RECORDS_OUT := build/records

.PHONY: records records-code records-power records-temp

# run one record's bench at its corners, then gather its CSV
# signoff sim exits 1 when any point failed, but the other points are still wanted, so
# the collector decides the target: it fails on every failed or missing point.
define run_record
	@mkdir -p $(RECORDS_OUT)
	signoff sim review/records.toml iip3_$(1) --corner $(2) --out $(RECORDS_OUT)/runs/$(1) -j $(RECORDS_CORES) \
	  || echo "records-$(1): signoff sim exited non-zero, see the failures below"
	$(PYTHON) -m meas.records $(1) --collect $(RECORDS_OUT)/runs/$(1) --corners $(2) --out $(RECORDS_OUT)
endef

records-code: netlists layout model venv
	$(call run_record,code,$(RECORDS_CODE_CORNERS))

records-power: netlists layout model venv
	$(call run_record,power,$(RECORDS_POWER_CORNERS))

records-temp: netlists layout model venv
	$(call run_record,temp,$(RECORDS_TEMP_CORNERS))

# every record, each run even when another fails
records:
	@status=0; for record in code power temp; do $(MAKE) --no-print-directory records-$$record || status=1; done; \
	  exit $$status
