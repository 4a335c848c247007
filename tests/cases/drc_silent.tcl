# A Magic script that reads nothing and prints no count: Magic still exits 0.
quit -noprompt
