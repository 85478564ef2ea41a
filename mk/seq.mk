SEQ_BUILD   := build/seq
SEQ_KIT_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQ_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib
SEQ_RTL     := rtl/burst_seq.sv
SEQ_WRAP    := tb/burst_seq_cosim.sv
SEQ_CELLS   := $(SEQ_KIT_V)/sg13g2_udp.v $(SEQ_BUILD)/sg13g2_lgcp_1.v
SEQ_KIT_SP  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq seq-lint seq-smoke seq-netlist seq-bench seq-train

# Icarus image for d_cosim
seq: $(SEQ_BUILD)/burst_seq_cosim.vvp

# kit clock gate, copied alone
$(SEQ_BUILD)/sg13g2_lgcp_1.v: $(SEQ_KIT_V)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	awk '/^`timescale/ { ts = $$0 } \
	     /^module sg13g2_lgcp_1[ (]/ { on = 1; print ts; print "`celldefine" } \
	     on { print } \
	     on && /^endmodule/ { on = 0; print "`endcelldefine" }' $< > $@.tmp
	grep -q '^endmodule' $@.tmp
	mv $@.tmp $@

# specify: zero delays only
$(SEQ_BUILD)/burst_seq_cosim.vvp: $(SEQ_WRAP) $(SEQ_RTL) $(SEQ_CELLS)
	@mkdir -p $(@D)
	iverilog -g2012 -gno-specify -s burst_seq_cosim -o $@ $^

# Icarus, Verilator -Wall, Yosys
seq-lint: $(SEQ_CELLS)
	iverilog -g2012 -gno-specify -s burst_seq_cosim -o $(SEQ_BUILD)/lint.vvp $(SEQ_WRAP) $(SEQ_RTL) $(SEQ_CELLS)
	verilator --quiet --lint-only -Wall --top-module burst_seq_cosim rtl/burst_seq.vlt $(SEQ_WRAP) $(SEQ_RTL) $(SEQ_CELLS)
	yosys -q -l $(SEQ_BUILD)/yosys.log -p "read_liberty -lib $(SEQ_KIT_LIB); \
	  read_slang $(SEQ_RTL) --top burst_seq; synth -top burst_seq; \
	  dfflibmap -liberty $(SEQ_KIT_LIB); abc -liberty $(SEQ_KIT_LIB); opt_clean; \
	  select -assert-count 1 t:sg13g2_lgcp_1; tee -q -o $(SEQ_BUILD)/burst_seq.stat stat -liberty $(SEQ_KIT_LIB)"

# burst_seq alone in d_cosim
seq-smoke: $(SEQ_BUILD)/burst_seq_cosim.vvp
	ngspice -b tests/cases/seq_cosim_smoke.sp

# synthesised on the kit's typical 1.5 V cells, and as a SPICE subcircuit of their transistors
seq-netlist: $(SEQ_BUILD)/burst_seq.spice

$(SEQ_BUILD)/burst_seq_syn.json $(SEQ_BUILD)/burst_seq_gates.v &: $(SEQ_RTL) $(SEQ_KIT_LIB)
	@mkdir -p $(@D)
	yosys -q -l $(SEQ_BUILD)/synth.log -p "read_liberty -lib $(SEQ_KIT_LIB); \
	  read_slang $(SEQ_RTL) --top burst_seq; synth -top burst_seq -flatten; \
	  dfflibmap -liberty $(SEQ_KIT_LIB); opt; setundef -zero; abc -liberty $(SEQ_KIT_LIB); \
	  splitnets; opt_clean -purge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  check -assert -mapped; select -assert-count 1 t:sg13g2_lgcp_1; \
	  tee -q -o $(SEQ_BUILD)/burst_seq_syn.stat stat -liberty $(SEQ_KIT_LIB); \
	  write_json $(SEQ_BUILD)/burst_seq_syn.json; rename burst_seq burst_seq_gates; write_verilog -noattr $(SEQ_BUILD)/burst_seq_gates.v"

$(SEQ_BUILD)/burst_seq.spice: $(SEQ_BUILD)/burst_seq_syn.json flow/seq_spice.py $(SEQ_KIT_SP)
	python3 flow/seq_spice.py $< $(SEQ_KIT_SP) $@

# the kit's cell models less their ifnone edge paths, which Icarus can't read (zero delays only)
$(SEQ_BUILD)/sg13g2_cells.v: $(SEQ_KIT_V)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	awk '/^[ \t]*ifnone[ \t]*$$/ { getline; next } { print }' $< > $@.tmp
	test "$$(grep -c ifnone $@.tmp)" = 0
	mv $@.tmp $@

# reset test: RTL and the synthesised netlist on the kit's cell models
$(SEQ_BUILD)/burst_seq_reset.vvp: tb/burst_seq_reset.sv $(SEQ_RTL) $(SEQ_BUILD)/burst_seq_gates.v \
    $(SEQ_BUILD)/sg13g2_cells.v $(SEQ_KIT_V)/sg13g2_udp.v
	iverilog -g2012 -gno-specify -s burst_seq_reset -o $@ tb/burst_seq_reset.sv $(SEQ_RTL) \
	  $(SEQ_BUILD)/burst_seq_gates.v $(SEQ_BUILD)/sg13g2_cells.v $(SEQ_KIT_V)/sg13g2_udp.v

# self-checking bench around the model: the RTL at each corner's parameters, the netlist at tt
SEQ_TB       := tb/burst_seq_tb.sv
SEQ_MODEL    := model/purl_lock_model.sv
SEQ_CORNERS  := tt ss_hot ss_cold_1v6 ff_hot_1v4 ff_hot
SEQ_TB_RUNS  := $(SEQ_CORNERS) gates_tt

$(SEQ_BUILD)/burst_seq_tb_%.vvp: $(SEQ_TB) $(SEQ_RTL) $(SEQ_MODEL) model/params/%.svh $(SEQ_CELLS)
	iverilog -g2012 -gno-specify -DPURL_PARAMS='"model/params/$*.svh"' -s burst_seq_tb -o $@ \
	  $(SEQ_TB) $(SEQ_RTL) $(SEQ_MODEL) $(SEQ_CELLS)

$(SEQ_BUILD)/burst_seq_tb_gates_tt.vvp: $(SEQ_TB) $(SEQ_BUILD)/burst_seq_gates.v $(SEQ_MODEL) model/params/tt.svh \
    $(SEQ_BUILD)/sg13g2_cells.v $(SEQ_KIT_V)/sg13g2_udp.v
	iverilog -g2012 -gno-specify -DSEQ_GATES -DPURL_PARAMS='"model/params/tt.svh"' -s burst_seq_tb -o $@ \
	  $(SEQ_TB) $(SEQ_BUILD)/burst_seq_gates.v $(SEQ_MODEL) $(SEQ_BUILD)/sg13g2_cells.v $(SEQ_KIT_V)/sg13g2_udp.v

# the seq bench of signoff/purl_lock.toml: the reset test, then failures summed over the runs
seq-bench: $(SEQ_BUILD)/burst_seq_reset.vvp $(foreach r,$(SEQ_TB_RUNS),$(SEQ_BUILD)/burst_seq_tb_$(r).vvp)
	vvp -n $<
	@total=0; for r in $(SEQ_TB_RUNS); do \
	  out=$$(vvp -n $(SEQ_BUILD)/burst_seq_tb_$$r.vvp) || { echo "$$out"; echo "seq: the $$r run ended in error"; exit 1; }; \
	  echo "$$out" | grep '^FAIL' | sed "s/^/$$r: /"; \
	  n=$$(echo "$$out" | sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p'); \
	  c=$$(echo "$$out" | sed -n 's/^checks = \([0-9][0-9]*\)$$/\1/p'); \
	  [ -n "$$n" ] && [ -n "$$c" ] && [ "$$c" -gt 1000 ] || { echo "$$out" | tail -5; echo "seq: the $$r run printed no count"; exit 1; }; \
	  echo "checks_$$r = $$c"; echo "failures_$$r = $$n"; total=$$((total + n)); \
	done; echo "failures = $$total"

# a long burst train at tt, outside CI: SEQ_TRAIN bursts, re-requests during the step back
SEQ_TRAIN ?= 10000
seq-train: $(SEQ_BUILD)/burst_seq_tb_tt.vvp
	@start=$$(date +%s); vvp -n $< +train=$(SEQ_TRAIN) | tee $(SEQ_BUILD)/train.txt | tail -n 4; \
	echo "seq-train: $(SEQ_TRAIN) bursts in $$(( $$(date +%s) - start )) s"
