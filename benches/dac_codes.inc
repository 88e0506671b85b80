* Codes from the deck's sources evens and odds, trims at code 0

* Data bits
RDIN0 evens din0 200
RDIN2 evens din2 200
RDIN4 evens din4 200
RDIN6 evens din6 200
RDIN1 odds din1 200
RDIN3 odds din3 200
RDIN5 odds din5 200
RDIN7 odds din7 200

* Trim bits
ROST4 ost4 0 1k
ROST3 ost3 0 1k
ROST2 ost2 0 1k
ROST1 ost1 0 1k
ROST0 ost0 0 1k
RRAT3 rat3 0 1k
RRAT2 rat2 0 1k
RRAT1 rat1 0 1k
RRAT0 rat0 0 1k
