# Layout script that writes no cell

puts "layout: nothing drawn"
quit -noprompt
