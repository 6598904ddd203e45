* top level of the demo
xcore a b core
