# Controller place and route

.PHONY: flow

# Run the stock flow on the controller and print its figures
flow:
	bash flow/run_flow.sh
