# HOOT logic in the stock flow

.PHONY: flow

# Route the logic afresh in build/flow and print its slack and violations
flow:
	python3 scripts/flow_bench.py --out build
