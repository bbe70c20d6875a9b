# Layout script that paints an unknown layer

box values 0 0 10 10
paint nosuchlayer
quit -noprompt
