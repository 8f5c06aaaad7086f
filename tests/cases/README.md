Test inputs that the project writes itself are kept here.

flow/ holds reports in the layout of the stock flow's logs (route and final
metrics, the final cell usage), written by hand for tests/test_flow.py.
