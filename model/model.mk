# keep the including makefile's default goal, wherever the include is placed
model_default_goal := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP ?= vvp
PARAMS ?= model/haucia_tt.params
MODEL_BUILD := build/model

# case:pattern, where the pattern must appear in the fatal message
MODEL_BAD_PARAMS := absent:cannot.open garbled_number:cannot.parse garbled_line:cannot.parse \
	missing_name:missing.parameter unknown_name:unknown.parameter duplicate_name:duplicate.parameter \
	zeta_one:zeta_wake.must swing_reversed:out_low.must
MODEL_BAD_ARGS := gain=32:outside gain=1x:not.an.integer offset=-1:outside vin=1e:not.a.number \
	sample=ten:not.a.number

.PHONY: model-test sweeps

$(MODEL_BUILD)/haucia_tb.vvp: model/haucia.sv model/haucia_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

$(MODEL_BUILD)/haucia_run.vvp: model/haucia.sv model/haucia_run.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

model-test: $(MODEL_BUILD)/haucia_tb.vvp $(MODEL_BUILD)/haucia_run.vvp
	@log=$(MODEL_BUILD)/haucia_tb.log; \
	$(VVP) -n $(MODEL_BUILD)/haucia_tb.vvp +params=tests/cases/model_round.params >$$log 2>&1; status=$$?; \
	grep -E '^(FAIL|model-test:)' $$log; \
	if [ $$status -ne 0 ] || ! grep -qx 'model-test: PASS' $$log; then \
		echo "model-test: testbench failed (exit $$status), see $$log" >&2; exit 1; \
	fi
	@log=$(MODEL_BUILD)/haucia_run.log; \
	$(VVP) -n $(MODEL_BUILD)/haucia_run.vvp +params=model/haucia_tt.params >$$log 2>&1; status=$$?; \
	if [ $$status -ne 0 ] || [ $$(grep -cE '^(out|outp|outn) = [-+0-9.e]+$$' $$log) -ne 3 ]; then \
		echo "model-test: runner failed on model/haucia_tt.params, see $$log" >&2; exit 1; \
	fi
	@test ! -e tests/cases/model_absent.params || \
		{ echo "model-test: tests/cases/model_absent.params must not exist" >&2; exit 1; }
	@failures=0; \
	for entry in $(MODEL_BAD_PARAMS) $(MODEL_BAD_ARGS); do \
		name=$${entry%%:*}; pattern=$${entry#*:}; \
		case $$name in \
			*=*) args="+params=model/haucia_tt.params +$$name"; log=$(MODEL_BUILD)/bad_arg.log ;; \
			*) args="+params=tests/cases/model_$$name.params"; log=$(MODEL_BUILD)/bad_$$name.log ;; \
		esac; \
		$(VVP) -n $(MODEL_BUILD)/haucia_run.vvp $$args >$$log 2>&1; status=$$?; \
		if [ $$status -ne 0 ] && grep -q "^FATAL: .*haucia.*$$pattern" $$log && ! grep -q '^out = ' $$log; then \
			echo "model-test: $$name stopped the run as expected"; \
		else \
			echo "model-test: $$name did not stop the run with '$$pattern' (exit $$status)" >&2; \
			sed 's/^/    /' $$log >&2; failures=$$((failures + 1)); \
		fi; \
	done; \
	test $$failures -eq 0

define sweep_script
import math, re, subprocess, sys

vvp, runner, params, directory = sys.argv[1:5]
vdd = 1.8
full_scale = 0.8

# the model clamps its outputs at the swing in its parameter file
swing = {}
with open(params) as lines:
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("out_low", "out_high"):
            swing[fields[0]] = float(fields[1])
if len(swing) != 2:
    sys.exit("sweeps: %s gives no out_low and out_high" % params)


def run(gain, offset, vin):
    arguments = [vvp, "-n", runner, "+params=" + params, "+gain=%d" % gain, "+offset=%d" % offset,
                 "+vin=%.6f" % vin, "+vdd=%g" % vdd]
    result = subprocess.run(arguments, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(out|outp|outn) = (\S+)", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or len(values) != 3 or not all(map(math.isfinite, values.values())):
        sys.exit("sweeps: run %s gave no readable result (exit %d)\n%s%s"
                 % (" ".join(arguments[3:]), result.returncode, result.stdout, result.stderr))
    return values


checks = []


def check(name, ok, detail):
    checks.append("%s %s: %s" % ("PASS" if ok else "FAIL", name, detail))


# gain codes at offset 32, from inputs of +5 and -5 mV
gains = []
for code in range(32):
    high = run(code, 32, 0.005)["out"]
    low = run(code, 32, -0.005)["out"]
    gains.append((high - low) / 0.010)
with open(directory + "/gain.csv", "w") as table:
    table.write("gain_code,gain,gain_error_pct\n")
    for code, gain in enumerate(gains):
        table.write("%d,%.6f,%.4f\n" % (code, gain, (gain / 40.0 - 1.0) * 100.0))

low_pct = (gains[0] / gains[16] - 1.0) * 100.0
high_pct = (gains[31] / gains[16] - 1.0) * 100.0
check("gain_low", low_pct <= -12.0, "code 0 is %+.2f%% from code 16, limit -12%%" % low_pct)
check("gain_high", high_pct >= 12.0, "code 31 is %+.2f%% from code 16, limit +12%%" % high_pct)
steps = [code for code in range(31) if not gains[code + 1] > gains[code]]
check("gain_monotonic", not steps, "gain rises with every code" if not steps
      else "gain does not rise from codes %s" % ", ".join(map(str, steps)))

# offset codes at gain 16 and zero input
zero = [run(16, code, 0.0)["out"] for code in range(64)]
corrections = [(out - zero[32]) / gains[16] * 1e3 for out in zero]
with open(directory + "/offset.csv", "w") as table:
    table.write("# correction_mv is the change of OUTP - OUTN at zero input from code 32, divided by the gain"
                " at code 16, as in the trim range bench. It is the negative of the change in the input that"
                " brings the output to zero.\n")
    table.write("offset_code,correction_mv\n")
    for code, correction in enumerate(corrections):
        table.write("%d,%.4f\n" % (code, correction))

check("offset_high", corrections[0] >= 12.0, "code 0 corrects %+.3f mV, limit +12 mV" % corrections[0])
check("offset_low", corrections[63] <= -12.0, "code 63 corrects %+.3f mV, limit -12 mV" % corrections[63])
steps = [code for code in range(63) if not corrections[code + 1] < corrections[code]]
check("offset_monotonic", not steps, "correction falls with every code" if not steps
      else "correction does not fall from codes %s" % ", ".join(map(str, steps)))

# linearity against each code's best straight line
with open(directory + "/linearity.csv", "w") as table:
    table.write("gain_code,vin_mv,out_v,error_pct\n")
    for code in (0, 16, 31):
        inputs = list(range(-12, 13))
        results = [run(code, 32, vin_mv * 1e-3) for vin_mv in inputs]
        outputs = [result["out"] for result in results]
        count = len(inputs)
        mean_in = sum(inputs) / count
        mean_out = sum(outputs) / count
        slope = (sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs))
                 / sum((x - mean_in) ** 2 for x in inputs))
        errors = [(y - mean_out - slope * (x - mean_in)) / full_scale * 100.0 for x, y in zip(inputs, outputs)]
        for vin_mv, out, error in zip(inputs, outputs, errors):
            table.write("%d,%d,%.6f,%.5f\n" % (code, vin_mv, out, error))
        worst = max(errors, key=abs)
        check("linearity_gain_%d" % code, abs(worst) <= 0.1,
              "worst %+.5f%% of 0.8 V, bar 0.1%% (the settle row's share)" % worst)
        clipped = [vin_mv for vin_mv, result in zip(inputs, results)
                   if not all(swing["out_low"] + 1e-6 < result[name] < swing["out_high"] - 1e-6
                              for name in ("outp", "outn"))]
        inside = "outputs inside the swing, %.4f to %.4f V" % (swing["out_low"], swing["out_high"])
        check("unclipped_gain_%d" % code, not clipped, inside if not clipped
              else "clipped at %s mV" % ", ".join(map(str, clipped)))

with open(directory + "/summary.txt", "w") as summary:
    summary.write("\n".join(checks) + "\n")
print("\n".join(checks))
endef

# failed checks are recorded and the target still succeeds. A crashed run or an unreadable line makes it fail.
sweeps: export SWEEP_SCRIPT = $(sweep_script)
sweeps: $(MODEL_BUILD)/haucia_run.vvp
	@test -r $(PARAMS) || { echo "sweeps: cannot read $(PARAMS)" >&2; exit 1; }
	rm -rf build/sweeps
	mkdir -p build/sweeps
	python3 -c "$$SWEEP_SCRIPT" $(VVP) $(MODEL_BUILD)/haucia_run.vvp $(PARAMS) build/sweeps

.DEFAULT_GOAL := $(model_default_goal)
